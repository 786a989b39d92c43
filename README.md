# upstage-delay

upstage-delay is a library of delay, hold-fix, programmable-delay and keeper-light domino cells for the IHP SG13G2 process. The cells sit in the kit's 3.78 um CoreSite rows beside any sg13g2_stdcell cell, use sg13_lv devices at 1.2 V, and abut the kit's cells on both sides. Every view of a cell is written by the Python package `upd` from one YAML spec in `specs/`, and every view is judged by the `signoff` command (the kit's KLayout DRC deck, and Magic with netgen for LVS).

## Cells

| cell | function | state |
|---|---|---|
| upd_dly4_1 | X = A, four stages, drive 1 | every view built and signed off except the routed block: schematic, netlist, layout, LEF, Liberty at tt and ss, Verilog and datasheet |

upd_dly4_1 is 9 sites wide (4.32 um by 3.78 um), and `signoff run signoff/upd.toml` reports its area as 16.33 um2 (figure upd_dly4_1.area_um2), the area of the kit's sg13g2_dlygate4sd3_1. Its datasheet, `cells/upd_dly4_1/upd_dly4_1.md`, gives its figures at the comparison point (0.0966 ns input transition, 0.0234 pF load) beside those of sg13g2_dlygate4sd3_1, each with the file and command that made it.

The other cells of the design are not built yet. Each stands in `signoff/pending` until it is, and each must keep the rules below, which come from the design review.

| cell | function | rule it must keep |
|---|---|---|
| upd_dly2_1, upd_dly4_2, upd_dly8_1, upd_hold1_1 | X = A | a cell_footprint that contains DLY |
| upd_dlyinv4_1 | Y = !A | five stages, the slowest cell of the dly4 class |
| upd_pdly4_1, upd_pdly8_1 | X = A, code on S1 S0 (and S2) | the select code may change only after the characterised wait from the last edge of A, and the next edge of A must wait for the characterised time after a code change, because a change while an edge travels along the chain puts a false pulse on X |
| upd_domor4_1, upd_domor8_1 | X = CLK & (A \| B \| ...) | `dont_use` in both Liberty files, so that synthesis never maps an AND-OR onto them. Inputs are low in precharge, except in the window after CLK falls while FOOT is high, and an input that has risen stays high until CLK falls. The Liberty carries constraints for each input against both edges of CLK, CLK pulse widths and falling input arcs under `!CLK` |

## Commands

    make          # builds every view of every cell in specs/ into build/
    make test     # runs the unit tests, builds and characterises every cell and runs the sign-off

`make views` writes the schematic, netlist, layout script and LEF of each cell into `build/views/cells/CELL/`, which mirrors the repository, and the GDS into `build/gds/CELL.gds`. `make views CELL=NAME` builds one cell only.

`make characterise` extracts each cell with `signoff extract` into `build/extracted/CELL.spice` and runs `python3 -m upd.characterise` on that netlist, one ngspice session for each cell and corner, into `build/char/CORNER/CELL.json` (`CORNER=tt` limits it to one corner). A session prints its progress every seven points. `make liberty` writes `build/liberty/upd_tt_1p20V_27C.lib` and `build/liberty/upd_ss_1p08V_125C.lib` from those files. `make models` writes each cell's Verilog model (`CELL.v`), datasheet (`CELL.md`) and delay plot (`CELL.svg`) from the committed Liberty in `liberty/`, so that they rebuild exactly.

`make update` copies the views and Liberty just built over the committed ones, then builds the Verilog, datasheets and plots from the committed Liberty and copies them too. The sign-off's rebuilt check fails while a committed view differs from a rebuilt one (Liberty figures may differ by 1%).

`make sizing` prints the schematic-level delay of upd_dly4_1 beside that of sg13g2_dlygate4sd3_1 at the comparison point at tt. It is a design study; the datasheet's figures come from the characterisation.

`make test` also builds the generator cases in `tests/cases/layout/` into `build/cases/` and runs signoff's cell checks on them with `signoff run signoff/cases.toml --only drc,abutment,lvs,pex,lef,original`, so that a change to the layout writer that breaks another structure fails CI. The cases are one, three and five stages, stacks of two and three, two and four fingers, and two programmable cells: upd_ptap2_1 (two taps, select S0) and upd_ptap8_1 (eight taps, select S2 to S0). They are not library cells. upd_ptap8_1 is a listed miss, because the writer cannot route it yet (see Layout writer): the Makefile leaves it out of the build (`CASE_MISSES`), its items stand open in `signoff/pending`, and `make case-misses`, which `make test` runs, prints whether it still fails.

`.ci/run` is the CI entry. It installs what it uses, points HOME at a fresh temporary folder, runs `make test`, prints the wall time of each stage (the characterisation of each corner is a stage of its own) and ends by printing `signoff/pending`.

## Layout writer

`python3 -m upd.layout` reads the device list that `upd.circuit` writes from the spec, the same list from which `upd.schematic` draws the schematic. It works in three steps, each in its own module.

| step | module | what it does |
|---|---|---|
| placement | upd.placement | pairs each PMOS with an NMOS into a column, orders the columns and turns each so that neighbours share a diffusion wherever their nets meet, and places each run of sharing columns (an island) in the template's two rows |
| routing | upd.routing | connects each net on Metal1, on GatPoly bridges and, where Metal1 cannot complete a net, on Metal2 |
| script | upd.script | writes the klayout.db script with the kit's PCells and the drawn shapes |

A column whose PMOS and NMOS share a gate net has one GatPoly strip across both rows. A column of a transmission gate has a strip for each row with its own contact, placed between the row and the rail, and its island (an inner island) keeps its rows near the band with room for two Metal1 tracks between each row and its rail, which is where the select lines run. A stack is placed from its rail end, so that its output meets the next stage's gate. Columns follow the circuit order. The circuit lists each multiplexer level from its last mux to its first and puts each select inverter after its level.

A net whose PMOS and NMOS diffusions face each other in one column is joined by a strap across the band. The nets within one island or two neighbours are routed first, one at a time. The router tries, in turn, one Metal1 wire at some height with a contact on each gate strip, the same with a GatPoly bridge of at most 0.8 um to a gate, two Metal1 wires above and below the rows joined through a strap or a gate strip, and a loop of two wires around the band at the strap (for a stage whose output sits at its left end). The nets that none of these finishes are then routed together on Metal2, each on one horizontal wire with a via on each terminal. A via sits on the wire where the terminal's metal reaches it, and otherwise at the nearest height that the metal or a gate contact reaches, with a Metal2 drop to the wire. The wire heights follow the Metal2 pitch from the lowest via height of the strap whose metal starts highest, and a search picks one height for each net so that no two nets clash, going back over earlier choices for up to 200,000 steps. Every shape is checked against the kit's spacing, Gat.d and Cnt.e rules before it is kept. A net that no wire reaches widens the gaps beside its columns by 0.05 um and the layout is placed again, up to 24 times. After that, or when the Metal2 search runs out of steps, the writer stops with the net's name, so a connection is never dropped. Metal2 is covered by OBS in the LEF.

The pins A, S0 to S2, X and Y are Metal1 shapes centred on the 0.48 um tracks that cover a crossing of the 0.42 um grid and hold 0.09 um2. The whole cell is shifted in 5 nm steps, and the gap before the last island widened, until every pin finds such a place.

| case | sites | devices | nets on Metal2 |
|---|---|---|---|
| upd_dly4_1 | 9 | 8 | none |
| upd_ptap2_1 | 18 | 18 | t0, m0_0 |
| upd_ptap8_1 | not drawn | 70 | 14 nets need Metal2 (the taps t0 to t6 and the level outputs m0_0 to m2_0); the taps alone and the level outputs alone each find heights, but together they do not, because the taps land on the short straps of the level-0 muxes where the level outputs start (m0_0 is where the search ends) |

These figures are from `python3 -m upd.layout` as `make views` and `make case-views` run it.

## Characterisation

| corner | process | VDD | temperature | res, cap | Liberty |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | liberty/upd_tt_1p20V_27C.lib |
| ss | ss | 1.08 V | 125 C | wcs | liberty/upd_ss_1p08V_125C.lib |

The corners are read from `signoff/upd.limits.toml`, and the model sections are those that signoff loads for the same corner. Tables are 7 by 7 on the kit's index values (input transition 0.0186 ns to 2.5074 ns, load 0.001 pF to 0.3 pF). The input is a straight ramp whose 20% to 80% time is the index value. Delay is measured from 50% to 50% and slew from 20% to 80%. Each transient holds both edges of the input, saves only the input, the output and the supply and input currents, and is destroyed once measured. The internal energy of an edge is what VDD delivers from the start of the input edge until the next one, less leakage and, on a rising output, less the load's CV2. Pin capacitance is the charge that the input source delivers over the swing, and leakage is measured at the operating point of each input state.

The time step is 10 ps. tests/test_characterise.py holds the delay and slew of two table points to within 1 ps of a run at a 5 ps step. Whole tables of upd_dly4_1 at tt from `upd.characterise.run` at steps of 20, 10 and 5 ps (runs made once while choosing the step, and not committed) differed from the 5 ps table by up to 1.4 ps in delay and 2.7 ps in slew at 20 ps, and by up to 0.4 ps and 0.6 ps at 10 ps, which took 8.6 s a corner.

## Sign-off

`signoff run signoff/upd.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`, which holds one row with its reason for every cell, specification row, fault, study and release item that is not built yet. No release is cut while that list holds a row.

`signoff/upd.limits.toml` is the locked specification (kind, kit, corners and rows). It is copied unchanged from the lock and is never edited here.

## Tools

| tool | used for |
|---|---|
| `signoff` | the sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, rebuilt views and the lock, and `signoff extract` for the netlist that is characterised |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, xschem symbols, ngspice models, reference cells and the kit's Liberty for the datasheets |
| xschem | netlists the generated schematics with the kit's xschemrc |
| Python 3 as `$PYTHON_EXE`, with the klayout and PyYAML packages | the generator, the characteriser, the Liberty, Verilog and datasheet writers and the unit tests (unittest) |
| ngspice with the kit's PSP103 OSDI files | characterisation and `make sizing` |
| GNU make 4.3 or later | the build (the datasheet rule is a grouped target) |

The Makefile runs Python as `$(PYTHON)`, which defaults to `$PYTHON_EXE`, and sets PDK=ihp-sg13g2. The project's `.spiceinit` gives ngspice the kit's model paths and OSDI files. The Liberty reader, the TOML reading (tomllib) and the SVG plot use the Python standard library. No package beyond these is imported, and every one of them is served here, so none is replaced by a substitute.

## Repository

| path | contents |
|---|---|
| specs/ | template.yaml (the row template, measured from the kit's sg13g2_inv_1) and one YAML spec per cell |
| upd/ | the generator, the characteriser and the Liberty, Verilog and datasheet writers |
| cells/CELL/ | committed views: CELL.sch, CELL.spice, CELL.py, CELL.lef, CELL.v, CELL.md and CELL.svg |
| liberty/ | the committed Liberty, one file per corner |
| studies/ | study decks |
| signoff/ | upd.toml, the locked upd.limits.toml, pending, and cases.toml for the generator cases |
| tests/ | unit tests, their inputs and the generator cases in tests/cases/ |
| docs/review.md | which test or run covers each finding of the design review |
