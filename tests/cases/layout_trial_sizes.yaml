# icfia_gm at trial sizes: 20 x 4 um pair fingers, 24 a side in the NMOS pair and 20 in the PMOS pair, and 12 tail fingers under a 4-finger cascode
cell: icfia_gm
ports:
- VDD
- VSS
- INP
- INN
- ONP
- ONN
- OPP
- OPN
- IBP
- VREF
bias_current_ua: 1.0
tail_current_ua: 9.0
switch_reference_v: 1.65
groups:
  nmos_pair:
    device: nfet_g5v0d10v5
    width_um: 20.0
    length_um: 4.0
    fingers: 24
    dummies: 2
    body: source
  pmos_pair:
    device: pfet_g5v0d10v5
    width_um: 20.0
    length_um: 4.0
    fingers: 20
    dummies: 2
  pmos_tail:
    device: pfet_g5v0d10v5
    width_um: 5.0
    length_um: 4.0
    fingers: 12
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
