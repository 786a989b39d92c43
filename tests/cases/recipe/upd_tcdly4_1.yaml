cell: upd_tcdly4_1
class: delay
drive: 1
stack: 1
taps: 1
select: 0
nearest_kit_cell: sg13g2_dlygate4sd3_1
stages:
  - {wn: 0.15, wp: 0.30, l: 0.13}
  - {wn: 0.15, wp: 0.20, l: 0.40}
  - {wn: 0.15, wp: 0.30, l: 0.60}
  - {wn: 0.74, wp: 1.12, l: 0.13}
