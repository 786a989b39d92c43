cell: upd_stack3_1
class: delay
drive: 1
stack: 3
taps: 1
select: 0
stages:
  - {wn: 0.15, wp: 0.20, l: 0.13}
  - {wn: 0.3, wp: 0.4, l: 0.2}
  - {wn: 0.15, wp: 0.15, l: 0.5}
  - {wn: 0.5, wp: 0.8, l: 0.13, stack: 1}
