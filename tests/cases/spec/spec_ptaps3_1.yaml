cell: spec_ptaps3_1
class: programmable
drive: 1
taps: 3
select: 2
element:
  - {wn: 0.15, wp: 0.30, l: 0.13}
  - {wn: 0.15, wp: 0.30, l: 0.13}
transmission_gate: {wn: 0.30, wp: 0.30, l: 0.13}
select_inverter: {wn: 0.15, wp: 0.30, l: 0.13}
drive_stages:
  - {wn: 0.15, wp: 0.30, l: 0.13}
  - {wn: 0.74, wp: 1.12, l: 0.13}
