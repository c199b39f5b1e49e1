# Divider parameters naming a unit that is no resistor
cell: icfia_divider
unit:
  device: nfet_g5v0d10v5
  width_um: 2.85
  length_um: 43.0
array:
  series: 4
  parallel: 4
