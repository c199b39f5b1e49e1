# Divider parameters with a longer unit than the mismatch file holds
cell: icfia_divider
unit:
  device: res_high_po
  width_um: 2.85
  length_um: 44.0
array:
  series: 4
  parallel: 4
