# Review table

This table is the project's record of which test or run covers each finding of the design review. The identifiers R1 to R18 and S1 to S5 are those of the tables of findings in *Design review*, and M1 to M7 are those of its review of the first three cells. S1 to S5 are also the five cases of the second review of the plan.

| Finding | Decision | Covered by |
|---|---|---|
| R1. A cut in the delay element of upd_domor4_1 can leave FOOT stuck high, and a footer row read only at the end of evaluation still passes. | The footer row prints the rise of V(FOOT) from 20 ps after the CLK edge to the end of evaluation (min 80%). One cut fault is planted for each parity of the stages after the cut. | Row domor4_footer of benches/domor4_eval.sp (the input rises with CLK, 20 ps edges) reads V(FOOT) 20 ps after CLK crosses 50% and at the end of the evaluation, and passes at tt and ss (99.2% and 98.9% in `signoff run signoff/upd.toml`). The faults domor4_delay_cut_odd and domor4_delay_cut_even in signoff/upd.toml cut the delay element before its last stage and one stage earlier, and signoff's faults check shows spec:domor4_footer failing under each. |
| R2. The select arcs of upd_pdly4_1 and upd_pdly8_1 move no output edge, so they cannot be characterised. | Select pins carry capacitance and no arc. The A to X arcs carry the code in `when`, and the block holds the code with set_case_analysis. | signoff liberty and arcs pass on upd_pdly4_1 at tt and ss in `signoff run signoff/upd.toml` (four `when` arcs, the arc without `when`, and S0 and S1 with a capacitance and no arc). tests/test_codes.py runs `python3 -m upd.codes` on the committed Liberty, which holds the `when` delays growing strictly with the code at every index point, and its cases of two codes swapped, an equal entry, a missing code or table and a garbled file fail; `make unit` also runs the check on both committed files. tests/test_liberty.py holds the arc without `when` equal to the greatest code entry by entry, with unequal values in both orders, and shows OpenSTA timing one code under set_case_analysis. The datasheet says that the code changes only while A is settled. The block delay_line (`make block`, in `make test`) holds the selects of its four upd_pdly4_1 with set_case_analysis. The flow times code 3, the longest, and block/report.tcl times the routed design under each code in turn. `python3 -m upd.block` fails on a negative slack at either corner under any code, and reports/block.md gives each code's slacks and the A to X delay of u_pdly1 from OpenSTA beside the `when` arc of the Liberty. tests/test_block.py holds a slack just below zero failing, the worst slack picked with unequal values in both orders, and the delay from the routed path compared with a reading of the `when` table at the instance's own slew and load. |
| R3. The probe labels of the domino cell would become LEF pins that the other views lack, and the port order would no longer match. | LEF pins are the subcircuit's ports in its order. Probe labels are text only (8/25), and their metal is OBS. | tests/test_lef.py covers the pin part (an extra DYN label on metal with no pin shape stays OBS, and the pins are the ports in order). The layout writer labels DYN, NFOOT, GMN2 and FOOT as text (8/25) on their largest Metal1, with no pin shape, in every domino cell. tests/test_domino.py reads the domino OR2 generator case upd_dom2_1: its netlist from `signoff extract` (built by `make unit`) holds the four nets by name, and its LEF has exactly the subcircuit's ports as pins, in order, none of them a probe net. signoff's lef and liberty checks pass on upd_domor4_1, whose four probe nets are labelled the same way. |
| R4. The absolute path that xschem writes into the netlist, and Verilog and datasheet numbers that drift within the Liberty tolerance, make committed views differ from a rebuild. | The netlist step rewrites the path relative to the repository. Verilog and datasheet read the committed Liberty. | tests/test_netlist.py netlists one schematic in two folders and compares. upd.verilog and upd.datasheet read the committed Liberty in liberty/, and tests/test_verilog.py and tests/test_datasheet.py build from it. signoff rebuilt in CI compares the committed schematic, netlist, layout script, LEF, Verilog, datasheet and plot of upd_dly4_1, and both Liberty files, with a fresh build. |
| R5. The block flow reads only LIB_FILES unless CORNERS is set, so the project's Liberty never reaches timing or hold repair. | The block sets CORNERS = slow typ, with upd_ss in the slow list and upd_tt in the typical list. | block/common.mk sets CORNERS and the two lists for delay_line and hold_chain. reports/block.md names the Liberty files of each corner as the flow read them, and gives slacks at both corners and the delay of u_pdly1 at each, which come from upd_ss and upd_tt (tests/test_block.py checks the slow figure against the upd_ss table). Setup and hold repair in the flow run at both corners. |
| R6. An input held high through precharge lets MN2 fight MP1 in the domino gate, and the loop through X can oscillate. | Inputs follow the footless-domino rule, stated to signoff with `legal` and `precharge` and given in the datasheet. A stretch row reports X with an input held high through precharge. | signoff/upd.toml states `precharge = "!CLK"` and `legal = "CLK \| !(A \| B \| C \| D)"` for upd_domor4_1, and signoff's logic check passes under them. The datasheet gives the rule and the footer window. The stretch row domor4_precharge_input (benches/domor4_hold.sp, A held high through a 10 ns precharge) is printed: the highest V(X) from 1 ns after X falls is 0.03% of VDD at tt and 0.15% at ss. |
| R7. The reset row cannot tell whether MN3 is present when the bench raises the input after FOOT is high. | The input rises at the CLK rising edge while FOOT is low, and the reset row reads V(GMN2) at the end of that evaluation. The early path is a stretch row and not a gate. | benches/domor4_eval.sp raises A together with CLK while FOOT is low, and row domor4_reset reads V(GMN2) at the end of that evaluation (below 0.001% of VDD at tt and ss). The fault domor4_no_mn3 leaves MN3 out of both views, and signoff's faults check shows spec:domor4_reset failing under it. The stretch row domor4_early is printed: the peak of V(GMN2) before FOOT reaches 50% is 134.1 mV above the threshold of MN2 at tt 27 C and 31.7 mV below it at ss 125 C (listed in signoff/pending as aim:domor4_early). |
| R8. Characterisation on a 2-core machine, and ngspice sessions that keep their plots, leave no room for signoff within 60 minutes. | Both edges go in one transient, only probed nodes are saved, plots are destroyed, the time step is held to a 5 ps reference by a test, and the longest sessions start first. .ci/run prints each stage's wall time. | .ci/run prints each stage's wall time, and the characterisation of each corner as a stage of its own. tests/test_characterise.py (StepTest) holds the delay and slew of the comparison point and of the point at 0.0186 ns and 0.3 pF to within 1 ps of a run at a 5 ps step. One session runs for each cell and corner, saves only the nodes it measures and destroys each plot once measured. The longest-first order waits for cells of different lengths. |
| R9. A fault copy with no build misses the patch, and one with a full build repeats characterisation and the block. | A fault's build remakes only the patched cell's schematic, netlist, GDS and extraction. | The fault pdly4_select_swap in signoff/upd.toml builds with `make cell-views CELL=upd_pdly4_1`, which remakes only that cell's schematic, netlist, layout script, GDS and LEF and copies them over the committed ones; signoff extracts the cell itself. In the whole `signoff run signoff/upd.toml` after upd_pdly4_1 was drawn again with its Metal2 clear of the rail vias, it was caught by spec:pdly4_code, with the faults check taking 78 s (step -401.9 ps at ss). The domino faults wait for upd_domor4_1. |
| R10. Low keeper ratios on kit-size evaluation devices give keeper widths or fingers that the spec rejects or the PCell draws without contacts. | The keeper ratio is W/L over W/L, so a long-L keeper reaches 0.1. The spec rejects a finger under 0.3 um that is not a multiple of 10 nm. | tests/test_spec.py rejects fingers of 0.225 um and 0.295 um, which covers the spec part. The keeper ratio part waits for the domino cell and its noise study. |
| R11. A stage_order bench that lists its cells by hand leaves out delay cells added later. | The generator writes the bench from the specs and groups the fixed delay cells by stage count. | `python3 -m upd.bench` writes benches/order.sp from every delay and hold spec, and `make views` rebuilds it for signoff's rebuilt check. tests/test_bench.py (GeneratorTest.test_added_spec_joins_its_group) adds a 6-stage spec beside the library's specs and finds it in the bench in its own group after the 4-stage cells, and test_inverting_cell does the same for a 5-stage cell with output Y. Row stage_order passes at tt and ss on upd_dly4_1 and upd_hold1_1, which form one group, so no margin between two groups is measured yet (row plan:row:stage_order). |
| R12. make corners ran ff only at -40 C, while the worst GMN2 margin is likely at ff and high temperature. | make corners runs ff at -40, 27 and 125 C, and tt and ss at 150 C. | None yet. Waits for upd_domor4_1 and its benches (reports/corners.md with the GMN2 margin at ff 125 C). |
| R13. The plan had no test of the hold-fix invariant. | A unit test holds each early entry of upd_hold1_1 below its late entry, and an OpenSTA hold check shows a different slack with the libraries swapped. | tests/test_holdfix.py. upd.holdfix holds each of the 196 early entries of upd_hold1_1 (cell_rise, cell_fall, rise_transition and fall_transition of A to X in upd_tt) strictly below the entry at the same index of upd_ss, and `make unit` runs it on the committed pair. The test's cases of an equal entry, an early entry above the late one, a late entry below the early one, a missing table, a missing cell, a garbled file and a missing file all fail. OpenSTA times a flip-flop path through the cell with upd_tt read as -min and upd_ss as -max (hold slack 0.3519 ns) and with the two swapped (0.4721 ns), and the test holds the difference to within 10 ps of the cell's ss less tt falling delay at the first table point (114.8 ps). |
| R14. `legal` is a level test, so it either lets an input stay high through precharge or leaves no legal way out of evaluation, and a CLK falling arc measured with the inputs already low is a state that S3 forbids. | The CLK falling arc is measured with the inputs falling together with CLK, and the legal cycle is given as `vectors` where `legal` cannot express the footer window. | None yet. Waits for upd_domor4_1 (signoff logic and liberty, and the notes of what was not simulated). Row plan:review:R14 of signoff/pending. |
| R15. A flip-flop launched on the rising edge holds A high through precharge, and a setup arc against the falling edge of CLK is checked against the next falling edge, so the path passes. | A domino input comes from a source that returns low in precharge, and the datasheet gives same-edge `set_data_check` constraints for a block's SDC. | None yet. Waits for upd_domor4_1 (OpenSTA must report the flip-flop path and a chain of two domino gates). Row plan:review:R15. |
| R16. Sign-off can note a domino constraint as not simulated, because X = CLK & (A \| ...) stores nothing, so the constraints would go untested. | The project's own bench shows X correct at each constraint and wrong 30% past it, at tt and ss. | None yet. Waits for upd_domor4_1 and its constraint bench. Row plan:review:R16. |
| R17. Full constraint tables for every input of upd_domor8_1, and every code pair of upd_pdly8_1, cost thousands of transients a corner. | One constraint value per input at the comparison transition, the first select wait from the table delay, and code changes benched only between code 0 and the last code. | None yet. Waits for upd_domor8_1 and upd_pdly8_1 (.ci/run stage times). Row plan:review:R17. |
| R18. A Verilog model that compares levels sees CLK and A fall in the same time step of a legal cycle and drives X unknown where the transistors give 0. | The input rule is checked with `specify` timing checks and a notifier, never by levels within one time step. | None yet. Waits for the Verilog model of upd_domor4_1 and a test in which CLK and A fall together. Row plan:review:R18. |
| M1. A block using upd_hold1_1 and upd_pdly4_1 stopped in global routing with no access point for upd_hold1_1's X (a 0.20 um pin beside its own net's metal written as OBS) or upd_pdly4_1's S0 (a pin in a 0.56 um gap under the VDD rail, under Metal2 OBS), in both orientations, while every cell check passed. | A port's pin holds all of its net's Metal1 in the GDS and the LEF, and OBS holds only other nets and the Metal2. The layout writer gives every port at least two crossings of the template's tracks where a Via1 with its Metal1 and Metal2 pads keeps the kit's spacing to every other shape of the cell, and stops with the cell and pin named where it cannot. | `make access` (`python3 -m upd.access`, in `make test`) runs OpenROAD's pin access on every library cell and drawn generator case in R0 and MX at seven site offsets beside kit cells, under the template's tracks and the platform's stock make_tracks.tcl, and fails on any pin without an access point. tests/test_access.py holds that the abstract of upd_hold1_1 from before this change (tests/cases/access) fails under both track sets and that upd_dly4_1 with pin A shrunk into its OBS fails, and tests the reading of the router's output. tests/test_lef.py fails an abstract whose port has Metal1 outside its pin, joined by touching, through Via1 and Metal2, through GatPoly and through diffusion. tests/test_pins.py tests the landing rule at and just past M1.b, Mn.b and V1.b and the named error. upd_fingers2_2 found no landing points for A while its first column shared its supply end with the second; the writer now keeps that column apart as a last try, and the case is drawn in 6 sites and passes. |
| M2. Port buffering took upd_dly4_1 for six ports, and repair_design inserted sg13g2_dlygate4sd3_1 as fanout buffers, because the resizer treats any delay cell as a buffer, takes the weakest for ports, and prunes by footprint only where one footprint holds more than half of the usable buffers (5 of 10 with the project's two buffers). | Every project cell with a buffer's or an inverter's function, other than the hold cells, is in DONT_USE_CELLS, in the block and in the README's recipe. | block/common.mk derives that list from the specs (every cell whose class is not hold). `make block` runs OpenROAD's `report_buffers -filtered` under the block's libraries, corners and dont_use list, and `python3 -m upd.buffers` fails unless every filtered buffer has the footprint of sg13g2_buf_1 (BU); tests/test_buffers.py holds a report with a delay cell in the filtered list failing, and garbled and missing reports failing. reports/block.md lists the filtered buffers and the cells that each step of both flows inserted, and `python3 -m upd.block` fails on a project delay cell or a kit dlygate inserted as anything but a hold-fix cell (tests/test_block.py: a dlygate as port buffer and upd_dly4_1 as repair buffer fail, a hold cell from hold repair passes). |
| M3. Hold repair took upd_dly4_1, then sg13g2_dlygate4sd3_1, and upd_hold1_1 only when both were dont_use, because it takes the highest self-loaded delay over area among DEL, DLY and dlygate footprints. | Under the dont_use recipe of M2, upd_hold1_1 is sized to at least 0.95 of sg13g2_dlygate4sd3_1's measure in a smaller area. | upd_hold1_1 has two long-L stages in 8 sites (14.52 um2), and its measure at the comparison transition is 24.38 ps/um2 against 23.72 for sg13g2_dlygate4sd3_1 (least over tt and ss). `make block` runs `report_buffers -filtered` under delay_line's libraries and dont_use list, and `python3 -m upd.buffers --hold upd_hold1_1` fails unless it names upd_hold1_1 as the hold buffer. The same run under a fixture Liberty with upd_hold1_1's delays scaled to 1% below 0.95 of the kit cell's measure must fail for its hold buffer alone, and does (sg13g2_dlygate4sd3_1). tests/test_buffers.py holds both measures to a hand calculation from their table entries. reports/block.md shows hold_chain's hold repair inserting 14 upd_hold1_1 (203.2 um2), and hold_chain_kit, with upd_hold1_1 dont_use, 14 sg13g2_dlygate4sd3_1 (228.6 um2). The cell's falling output transition is 1.37 times sg13g2_buf_1's at tt, above the bound of 1.2 (aim:hold1_fall_slew). |
| M4. A generator change that drops upd_pdly4_1's drive pair passes LVS and pdly4_code, while the output transition grows from 107 ps to about 1 ns. | The pdly4 bench prints the output transition over sg13g2_mux4_1's at that corner, and a row bounds the ratio at 1.2. | None yet. The slew row and the planted fault pdly4_no_drive are not written. |
| M5. upd_pdly4_1's last step is far below the others, because the last tap drives no next element. | Every tap carries the same load, and the least step is at least 0.8 of the greatest. | None yet. The taps are not loaded alike (least step 123.5 ps at tt against about 190 ps and 230 ps for the others, from `signoff run signoff/upd.toml` and the Liberty), and the step ratio row is not written. |
| M6. Sizing S1 of the domino gate has a transient GMN2 margin of only 27 mV at ff 150 C. | Sizing C4 keeps 113 mV in DC and transient at every corner. | Row domor4_gmn2 (benches/domor4_precharge.sp, the DC operating point and a precharge after an evaluation with A high) passes at tt and ss at -40, 27 and 125 C, with the least margin 234.8 mV at tt 125 C. The ff corners and 150 C wait for make corners (plan:study:corners). |
| M7. No keeper ratio from 0.1 to 0.3 put the proposed OR8's unity noise gain at 2 ns on the conventional gate's, while at a 0.5 ns phase it is above it. | make noise reports both gates at 0.5, 1 and 2 ns and the crossing phase. | None yet. Waits for upd_domor8_1 and make noise. |
| S1. Synthesis maps y = en & (a \| b \| c \| d) onto upd_domor4_1 with en on CLK. Once a falls with en still high, nothing recharges DYN, so y stays 1 while LVS, timing and an equivalence check of the function all pass. | Both Liberty files mark the domino cells `dont_use`, so they are only placed by hand, and a Yosys mapping of that expression must use no domino cell. | Both Liberty files mark upd_domor4_1 `dont_use` (tests/test_domino_char.py). The Yosys mapping test is not written, and upd_domor8_1 is not built. Row plan:review:S1. |
| S2. A flip-flop on the same CLK drives an input that stays high through precharge, or CLK is high for less than the evaluation, and timing analysis reports nothing because the Liberty holds only delay arcs. | Constraint arcs for each input's fall against the falling edge of CLK and its rise against the rising edge, and `min_pulse_width` for CLK high and low. | None yet. Waits for upd_domor4_1 (one violating OpenSTA path for each constraint). Row plan:review:S2. |
| S3. An input rises in evaluation and falls again while CLK is high. The function and a plain Verilog model give X = 0, while DYN floats low and X stays 1 until CLK falls. | The input rule says that an input that has risen stays high until CLK falls. The datasheet and `legal` state it, and the Verilog model drives X unknown on a violation. | None yet. Waits for upd_domor4_1 and its Verilog model (a simulation of the violation that gives X unknown). Row plan:review:S3. |
| S4. CLK falls with every input still high inside the footer window. DYN stays low until the inputs fall, but with rising input arcs only, timing analysis places the fall of X a fixed delay after CLK. | A falling arc from each input to X under `!CLK`, characterised with all inputs falling together, and the CLK falling arc with the inputs falling together with CLK (R14). | None yet. Waits for upd_domor4_1 (signoff liberty and arcs with those arcs present). Row plan:review:S4. |
| S5. A code change of upd_pdly8_1 from 0 to 7 while an edge of A is still between the first and last tap puts a false pulse on X, although A looks settled. | The datasheet gives characterised waits from the last edge of A to a code change and from the change to the next edge of A, and a bench changes the code at each wait and looks for a pulse on X. | None yet. upd_pdly4_1 is built, but its two waits are not characterised and the bench that changes the code at each wait is not written; upd_pdly8_1 is not built. Row plan:review:S5. |

upd_dly4_1, upd_hold1_1, upd_pdly4_1 and upd_domor4_1 are built and routed in the block delay_line. The signoff run in CI (`signoff run signoff/upd.toml` from .ci/run through `make test`) checks drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs and rebuilt for those cells, rows stage_order, pdly4_code, domor4_gmn2, domor4_reset and domor4_footer with the stretch rows domor4_early and domor4_precharge_input, and the faults pdly4_select_swap, domor4_delay_cut_odd, domor4_delay_cut_even and domor4_no_mn3. Every finding that needs the domino constraints and timing checks, upd_domor8_1, upd_pdly8_1 or the select waits is still open.
