# upstage-delay

upstage-delay is a library of delay, hold-fix, programmable-delay and keeper-light domino cells for the IHP SG13G2 process. The cells sit in the kit's 3.78 um CoreSite rows beside any sg13g2_stdcell cell, use sg13_lv devices at 1.2 V, and abut the kit's cells on both sides. Every view of a cell is written by the Python package `upd` from one YAML spec in `specs/`, and every view is judged by the `signoff` command (the kit's KLayout DRC deck, and Magic with netgen for LVS).

## Cells

| cell | function | state |
|---|---|---|
| upd_dly4_1 | X = A, four stages, drive 1 | layout, schematic, netlist and LEF built and checked; Liberty, Verilog and datasheet not yet |

The other cells of the design (upd_dly2_1, upd_dly4_2, upd_dly8_1, upd_dlyinv4_1, upd_hold1_1, upd_pdly4_1, upd_pdly8_1, upd_domor4_1 and upd_domor8_1) are not built yet. Each stands in `signoff/pending` until it is.

upd_dly4_1 is 9 sites wide (4.32 um by 3.78 um), and `signoff run signoff/upd.toml` reports its area as 16.33 um2 (figure upd_dly4_1.area_um2), the area of the kit's sg13g2_dlygate4sd3_1. At the schematic level, `make sizing` gives 512 ps rise and 514 ps fall at the comparison point at tt, against 444 ps and 457 ps for sg13g2_dlygate4sd3_1 in the same run (its Liberty gives 464 ps and 480 ps).

## Commands

    make          # builds every view of every cell in specs/ into build/
    make test     # runs the unit tests, builds every view and runs the sign-off

`make` writes the schematic, netlist, layout script and LEF of each cell into `build/views/cells/CELL/`, which mirrors the repository, and the GDS into `build/gds/CELL.gds`. `make update` copies the views just built over the committed ones in `cells/CELL/`, and the sign-off's rebuilt check fails while the two differ. `make views CELL=NAME` builds one cell only. `make sizing` prints the schematic-level delay of upd_dly4_1 beside that of sg13g2_dlygate4sd3_1 at the comparison point (0.0966 ns input transition, 0.0234 pF load) at tt.

`make test` also builds the generator cases in `tests/cases/layout/` (one, three and five stages, stacks of two and three, two and four fingers) into `build/cases/` and runs signoff's cell checks on them with `signoff run signoff/cases.toml --only drc,abutment,lvs,pex,lef,original`, so that a change to the layout writer that breaks another stage count, stack or drive fails CI. These cases are not library cells.

`.ci/run` is the CI entry. It installs what it uses, points HOME at a fresh temporary folder, runs `make test`, prints the wall time of each stage and ends by printing `signoff/pending`.

## Sign-off

`signoff run signoff/upd.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`, which holds one row with its reason for every cell, specification row, fault, study and release item that is not built yet. No release is cut while that list holds a row.

`signoff/upd.limits.toml` is the locked specification (kind, kit, corners and rows). It is copied unchanged from the lock and is never edited here.

## Tools

| tool | used for |
|---|---|
| `signoff` | the sign-off: DRC, abutment, LVS, extraction, LEF, originality, rebuilt views and the lock |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, xschem symbols, ngspice models, reference cells |
| xschem | netlists the generated schematics with the kit's xschemrc |
| Python 3 as `$PYTHON_EXE`, with the klayout and PyYAML packages | the generator, the layout scripts and the unit tests (unittest) |
| ngspice with the kit's PSP103 OSDI files | `make sizing` and, later, characterisation |
| GNU make | the build |

The Makefile runs Python as `$(PYTHON)`, which defaults to `$PYTHON_EXE`, and sets PDK=ihp-sg13g2. The project's `.spiceinit` gives ngspice the kit's model paths and OSDI files. No package beyond these is imported, and every one of them is served here, so none is replaced by a substitute.

## Repository

| path | contents |
|---|---|
| specs/ | template.yaml (the row template, measured from the kit's sg13g2_inv_1) and one YAML spec per cell |
| upd/ | the generator |
| cells/CELL/ | committed views: CELL.sch, CELL.spice, CELL.py, CELL.lef |
| studies/ | study decks |
| signoff/ | upd.toml, the locked upd.limits.toml, pending, and cases.toml for the generator cases |
| tests/ | unit tests, their inputs and the generator cases in tests/cases/ |
| docs/review.md | which test or run covers each finding of the design review |
