cell: upd_fingers4_4
class: delay
drive: 4
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.4, wp: 0.6, l: 0.13}
  - {wn: 0.3, wp: 0.45, l: 1.0}
  - {wn: 0.9, wp: 1.2, l: 0.13, fingers: 3}
  - {wn: 2.96, wp: 4.48, l: 0.13, fingers: 4}
