cell: spec_dinputs1_1
class: domino
drive: 1
inputs: 1
evaluation: {w: 0.5, l: 0.13}
keeper: {ratio: 0.3, l: 0.13}
mp1: {w: 0.8, l: 0.13}
mn1: {w: 1.5, l: 0.2, fingers: 2}
mn2: {w: 0.5, l: 0.15}
mp3: {w: 2.0, l: 0.13, fingers: 2}
mn3: {w: 0.3, l: 0.6}
inverter: {wn: 0.5, wp: 2.5, l: 0.13, fingers: 2}
delay:
  - {wn: 0.15, wp: 0.3, l: 0.4}
  - {wn: 0.15, wp: 0.3, l: 0.4}
  - {wn: 0.15, wp: 0.3, l: 0.4}
  - {wn: 0.15, wp: 0.3, l: 0.13}
nearest_kit_cell: sg13g2_or2_1
