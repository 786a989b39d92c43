cell: upd_fingers2_2
class: hold
drive: 2
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.3, wp: 0.45, l: 0.13}
  - {wn: 1.48, wp: 2.24, l: 0.13, fingers: 2}
