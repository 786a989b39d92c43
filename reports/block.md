# The block delay_line

Written by `python3 -m upd.block` after `make block`, at commit f5542bb. The flow runs OpenROAD-flow-scripts on ihp-sg13g2 with CORNERS = slow typ. The slow corner reads sg13g2_stdcell_slow_1p08V_125C.lib and upd_ss_1p08V_125C.lib, and the typical corner reads sg13g2_stdcell_typ_1p20V_25C.lib and upd_tt_1p20V_27C.lib. Slacks and delays are from OpenSTA on each routed design with its extracted parasitics, one select code at a time under set_case_analysis.

## Buffers

`report_buffers -filtered` under the block's libraries and dont_use list keeps these cells for port and fanout buffering:

| cell | footprint |
|---|---|
| sg13g2_buf_16 | BU |
| sg13g2_buf_8 | BU |
| sg13g2_buf_4 | BU |
| sg13g2_buf_2 | BU |
| sg13g2_buf_1 | BU |

It names sg13g2_dlygate4sd3_1 as the buffer that hold repair takes.

## delay_line

26 cells of 843.7 um2 (fill cells not counted; 2505 fill cells). The flow took 59 s.

| cell | count |
|---|---|
| sg13g2_buf_1 | 6 |
| sg13g2_buf_4 | 3 |
| sg13g2_dfrbpq_1 | 8 |
| upd_dly4_1 | 1 |
| upd_hold1_1 | 4 |
| upd_pdly4_1 | 4 |

| code | setup slack, slow (ns) | hold slack, typical (ns) | setup slack, typical (ns) | hold slack, slow (ns) |
|---|---|---|---|---|
| 0 | 5.029 | 0.263 | 6.641 | 0.498 |
| 1 | 3.631 | 0.263 | 5.826 | 0.498 |
| 2 | 1.865 | 0.263 | 4.815 | 0.498 |
| 3 | 1.016 | 0.263 | 4.335 | 0.498 |

Worst setup slack at the slow corner: 1.016 ns (code 3). Worst hold slack at the typical corner: 0.263 ns (code 0).

A to X of u_pdly1 (upd_pdly4_1) by OpenSTA on the routed design, beside the `when` arc of the corner's project Liberty at the comparison point (input transition 96.6 ps, load 23.4 fF). The instance's own input slew and load differ from that point, as the columns give.

| code | corner | rise (ps) | fall (ps) | Liberty rise (ps) | Liberty fall (ps) | input slew (ps) | load (fF) |
|---|---|---|---|---|---|---|---|
| 0 | slow | 774 | 697 | 862.9 | 784.4 | 77 | 6.4 |
| 1 | slow | 1124 | 1028 | 1211.9 | 1114.1 | 77 | 6.4 |
| 2 | slow | 1565 | 1442 | 1655.1 | 1528.7 | 77 | 6.4 |
| 3 | slow | 1778 | 1665 | 1866.7 | 1751.9 | 77 | 6.4 |
| 0 | typ | 452 | 419 | 518.8 | 485.3 | 50 | 6.4 |
| 1 | typ | 657 | 619 | 722.2 | 686.0 | 50 | 6.4 |
| 2 | typ | 909 | 869 | 975.9 | 935.0 | 50 | 6.4 |
| 3 | typ | 1029 | 1005 | 1095.3 | 1071.4 | 50 | 6.4 |

Cells that each step inserted, classed by the names that OpenROAD gives them:

| step | part | cell | inserted |
|---|---|---|---|
| global placement (remove_buffers, buffer_ports) | port buffer | sg13g2_buf_1 | 6 |
| clock tree (clock_tree_synthesis, repair_timing) | clock tree | sg13g2_buf_4 | 3 |

Removed: none.
Hold repair inserted nothing.

## hold_chain

28 cells of 685.8 um2 (fill cells not counted; 2547 fill cells). The flow took 59 s.

| cell | count |
|---|---|
| sg13g2_buf_1 | 3 |
| sg13g2_buf_4 | 3 |
| sg13g2_dfrbpq_1 | 8 |
| sg13g2_dlygate4sd3_1 | 14 |

| code | setup slack, slow (ns) | hold slack, typical (ns) | setup slack, typical (ns) | hold slack, slow (ns) |
|---|---|---|---|---|
| none | 8.249 | 0.333 | 8.504 | 0.328 |

Worst setup slack at the slow corner: 8.249 ns (code none). Worst hold slack at the typical corner: 0.333 ns (code none).

Cells that each step inserted, classed by the names that OpenROAD gives them:

| step | part | cell | inserted |
|---|---|---|---|
| global placement (remove_buffers, buffer_ports) | port buffer | sg13g2_buf_1 | 3 |
| clock tree (clock_tree_synthesis, repair_timing) | clock tree | sg13g2_buf_4 | 3 |
| clock tree (clock_tree_synthesis, repair_timing) | hold repair | sg13g2_dlygate4sd3_1 | 14 |

Removed: none.
Hold repair inserted 14 sg13g2_dlygate4sd3_1.

