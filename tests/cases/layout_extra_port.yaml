# icfia_gm with a port that the layout does not draw
cell: icfia_gm
ports: [VDD, VSS, INP, INN, ONP, ONN, OPP, OPN, IBP, VREF, VBIAS]
bias_current_ua: 1.0
tail_current_ua: 9.0
switch_reference_v: 1.65
groups:
  nmos_pair:
    device: nfet_g5v0d10v5
    width_um: 5.0
    length_um: 1.0
    fingers: 8
    dummies: 2
  pmos_pair:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 1.0
    fingers: 12
    dummies: 2
  pmos_tail:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 4.0
    fingers: 9
  pmos_bias:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 4.0
    fingers: 1
  tail_cascode:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 1.0
    fingers: 4
  current_switch:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 1.0
    fingers: 4
  nmos_mirror:
    device: nfet_g5v0d10v5
    width_um: 5.0
    length_um: 4.0
    fingers: 3
hand:
  gm_us:
    tt: 92.1
    ss_hot: 77.9
