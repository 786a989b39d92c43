cell: limit_late_wp1245_1
class: delay
drive: 1
stack: 1
taps: 1
select: 0
stages:
  - {wn: 0.15, wp: 0.30, l: 0.13}
  - {wn: 0.15, wp: 1.245, l: 0.13}
