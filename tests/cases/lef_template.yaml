height: 3.78
site:
  name: CoreSite
  width: 0.48
layers:
  boundary: [189, 4]
  metal1: [8, 0]
  metal1_pin: [8, 2]
  metal1_label: [8, 25]
rails:
  VSS:
    y: [-0.22, 0.22]
  VDD:
    y: [3.56, 4.0]
