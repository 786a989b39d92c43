cell: limit_wp1240_1
class: delay
drive: 1
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.15, wp: 1.24, l: 0.13}
