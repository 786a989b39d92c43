# Review table

This table is the project's record of which test or run covers each finding of the design review. The identifiers R1 to R13 are those of the table of findings in *Design review*.

| Finding | Decision | Covered by |
|---|---|---|
| R1. A cut in the delay element of upd_domor4_1 can leave FOOT stuck high, and a footer row read only at the end of evaluation still passes. | The footer row prints the rise of V(FOOT) from 20 ps after the CLK edge to the end of evaluation (min 80%). One cut fault is planted for each parity of the stages after the cut. | None yet. Waits for upd_domor4_1, its evaluation bench and the planted faults domor4_delay_cut_odd and domor4_delay_cut_even. |
| R2. The select arcs of upd_pdly4_1 and upd_pdly8_1 move no output edge, so they cannot be characterised. | Select pins carry capacitance and no arc. The A to X arcs carry the code in `when`, and the block holds the code with set_case_analysis. | None yet. Waits for upd_pdly4_1 and the characteriser and Liberty (signoff liberty and arcs, and the unit test on the `when` delays). |
| R3. The probe labels of the domino cell would become LEF pins that the other views lack, and the port order would no longer match. | LEF pins are the subcircuit's ports in its order. Probe labels are text only (8/25), and their metal is OBS. | tests/test_lef.py covers the pin part (an extra DYN label on metal with no pin shape stays OBS, and the pins are the ports in order). The labels DYN, NFOOT, GMN2 and FOOT in a drawn cell wait for upd_domor4_1. |
| R4. The absolute path that xschem writes into the netlist, and Verilog and datasheet numbers that drift within the Liberty tolerance, make committed views differ from a rebuild. | The netlist step rewrites the path relative to the repository. Verilog and datasheet read the committed Liberty. | tests/test_netlist.py netlists one schematic in two folders and compares. signoff rebuilt in CI compares the committed schematic, netlist, layout script and LEF of upd_dly4_1 with a fresh build. The Verilog and datasheet part waits for the Liberty of the characterisation step. |
| R5. The block flow reads only LIB_FILES unless CORNERS is set, so the project's Liberty never reaches timing or hold repair. | The block sets CORNERS = slow typ, with upd_ss in the slow list and upd_tt in the typical list. | None yet. Waits for the block and the Liberty. |
| R6. An input held high through precharge lets MN2 fight MP1 in the domino gate, and the loop through X can oscillate. | Inputs follow the footless-domino rule, stated to signoff with `legal` and `precharge` and given in the datasheet. A stretch row reports X with an input held high through precharge. | None yet. Waits for upd_domor4_1 and its benches (signoff logic and the stretch row domor4_precharge_input). |
| R7. The reset row cannot tell whether MN3 is present when the bench raises the input after FOOT is high. | The input rises at the CLK rising edge while FOOT is low, and the reset row reads V(GMN2) at the end of that evaluation. The early path is a stretch row and not a gate. | None yet. Waits for upd_domor4_1, its evaluation bench and the planted fault domor4_no_mn3. |
| R8. Characterisation on a 2-core machine, and ngspice sessions that keep their plots, leave no room for signoff within 60 minutes. | Both edges go in one transient, only probed nodes are saved, plots are destroyed, the time step is held to a 5 ps reference by a test, and the longest sessions start first. .ci/run prints each stage's wall time. | .ci/run prints each stage's wall time, which covers the timing part. The step-size unit test waits for the characteriser. |
| R9. A fault copy with no build misses the patch, and one with a full build repeats characterisation and the block. | A fault's build remakes only the patched cell's schematic, netlist, GDS and extraction. | None yet. Waits for the planted faults. |
| R10. Low keeper ratios on kit-size evaluation devices give keeper widths or fingers that the spec rejects or the PCell draws without contacts. | The keeper ratio is W/L over W/L, so a long-L keeper reaches 0.1. The spec rejects a finger under 0.3 um that is not a multiple of 10 nm. | tests/test_spec.py rejects fingers of 0.225 um and 0.295 um, which covers the spec part. The keeper ratio part waits for the domino cell and its noise study. |
| R11. A stage_order bench that lists its cells by hand leaves out delay cells added later. | The generator writes the bench from the specs and groups the fixed delay cells by stage count. | None yet. Waits for the benches (a unit test that adds a spec and finds it in the bench). |
| R12. make corners ran ff only at -40 C, while the worst GMN2 margin is likely at ff and high temperature. | make corners runs ff at -40, 27 and 125 C, and tt and ss at 150 C. | None yet. Waits for upd_domor4_1 and its benches (reports/corners.md with the GMN2 margin at ff 125 C). |
| R13. The plan had no test of the hold-fix invariant. | A unit test holds each early entry of upd_hold1_1 below its late entry, and an OpenSTA hold check shows a different slack with the libraries swapped. | None yet. Waits for upd_hold1_1 and the Liberty (the unit test, with a case of equal entries that must fail). |

Only upd_dly4_1 is being built. The signoff run in CI (`signoff run signoff/upd.toml` from .ci/run through `make test`) checks drc, abutment, lvs, pex, lef, original and rebuilt for that cell alone, so every finding that needs another cell, the characteriser, the benches, the planted faults or the block is still open.
