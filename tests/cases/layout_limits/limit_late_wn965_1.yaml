cell: limit_late_wn965_1
class: delay
drive: 1
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.15, wp: 0.30, l: 0.13}
  - {wn: 0.965, wp: 0.30, l: 0.13}
