# The block delay_line

Written by `python3 -m upd.block` after `make block`, at commit 6b684f0. The flow runs OpenROAD-flow-scripts on ihp-sg13g2 with CORNERS = slow typ. The slow corner reads sg13g2_stdcell_slow_1p08V_125C.lib and upd_ss_1p08V_125C.lib, and the typical corner reads sg13g2_stdcell_typ_1p20V_25C.lib and upd_tt_1p20V_27C.lib. Slacks and delays are from OpenSTA on each routed design with its extracted parasitics, one select code at a time under set_case_analysis.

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

46 cells of 1226.5 um2 (fill cells not counted; 2402 fill cells). The flow took 48 s.

| cell | count |
|---|---|
| sg13g2_and2_1 | 4 |
| sg13g2_buf_1 | 9 |
| sg13g2_buf_4 | 8 |
| sg13g2_dfrbpq_1 | 9 |
| sg13g2_dllrq_1 | 4 |
| sg13g2_inv_1 | 1 |
| upd_dly4_1 | 1 |
| upd_domor4_1 | 1 |
| upd_hold1_1 | 5 |
| upd_pdly4_1 | 4 |

| code | setup slack, slow (ns) | hold slack, typical (ns) | setup slack, typical (ns) | hold slack, slow (ns) |
|---|---|---|---|---|
| 0 | 3.135 | 0.133 | 3.416 | 0.285 |
| 1 | 3.135 | 0.133 | 3.416 | 0.285 |
| 2 | 2.142 | 0.133 | 3.416 | 0.285 |
| 3 | 1.265 | 0.133 | 3.416 | 0.285 |

Worst setup slack at the slow corner: 1.265 ns (code 3). Worst hold slack at the typical corner: 0.133 ns (code 0).

A to X of u_pdly1 (upd_pdly4_1) by OpenSTA on the routed design, beside the `when` arc of the corner's project Liberty at the comparison point (input transition 96.6 ps, load 23.4 fF). The instance's own input slew and load differ from that point, as the columns give.

| code | corner | rise (ps) | fall (ps) | Liberty rise (ps) | Liberty fall (ps) | input slew (ps) | load (fF) |
|---|---|---|---|---|---|---|---|
| 0 | slow | 805 | 721 | 884.1 | 798.9 | 78 | 8.4 |
| 1 | slow | 1136 | 1035 | 1214.7 | 1113.0 | 78 | 8.4 |
| 2 | slow | 1537 | 1422 | 1616.7 | 1499.6 | 78 | 8.4 |
| 3 | slow | 1757 | 1648 | 1835.4 | 1725.2 | 78 | 8.4 |
| 0 | typ | 471 | 432 | 531.1 | 493.6 | 51 | 8.4 |
| 1 | typ | 663 | 625 | 723.1 | 685.1 | 51 | 8.4 |
| 2 | typ | 894 | 858 | 954.5 | 918.6 | 51 | 8.4 |
| 3 | typ | 1018 | 995 | 1078.2 | 1056.2 | 51 | 8.4 |

Cells that each step inserted, classed by the names that OpenROAD gives them:

| step | part | cell | inserted |
|---|---|---|---|
| global placement (remove_buffers, buffer_ports) | port buffer | sg13g2_buf_1 | 7 |
| global placement (remove_buffers, buffer_ports) | repair | sg13g2_buf_1 | 1 |
| clock tree (clock_tree_synthesis, repair_timing) | clock tree | sg13g2_buf_1 | 1 |
| clock tree (clock_tree_synthesis, repair_timing) | clock tree | sg13g2_buf_4 | 8 |
| clock tree (clock_tree_synthesis, repair_timing) | repair | sg13g2_inv_1 | 1 |

Removed: 1 sg13g2_inv_1 (clock tree (clock_tree_synthesis, repair_timing)).
Hold repair inserted nothing.

## hold_chain

28 cells of 685.8 um2 (fill cells not counted; 2547 fill cells). The flow took 39 s.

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

