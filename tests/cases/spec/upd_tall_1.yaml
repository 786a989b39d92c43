cell: upd_tall_1
class: hold
drive: 1
stack: 1
taps: 1
select: 0
stages:
  - {wn: 2.0, wp: 2.0, l: 0.13}
  - {wn: 0.15, wp: 0.15, l: 2.0}
