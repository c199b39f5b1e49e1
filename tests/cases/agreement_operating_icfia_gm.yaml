# icfia_gm with the hand sizes of the first cell and the tail cascode, a fixed
# case of the agreement tests
cell: icfia_gm
ports: [VDD, VSS, INP, INN, ONP, ONN, OPP, OPN, IBP, VREF]

bias_current_ua: 1.0
switch_reference_v: 1.65

bench:
  folding_n_v: 2.9
  folding_p_v: 0.4
  differential_mv: 0.5

groups:
  nmos_pair:
    device: nfet_g5v0d10v5
    width_um: 5.0
    length_um: 1.0
    fingers: 8
    dummies: 2
    body: source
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
  tail_cascode:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 1.0
    fingers: 4
  pmos_bias:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 4.0
    fingers: 1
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
