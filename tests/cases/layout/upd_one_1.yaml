cell: upd_one_1
class: delay
drive: 1
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.5, wp: 0.8, l: 0.2}
