cell: upd_three_1
class: delay
drive: 1
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.2, wp: 0.3, l: 0.5}
  - {wn: 0.15, wp: 0.2, l: 0.13}
  - {wn: 0.6, wp: 0.9, l: 0.13}
