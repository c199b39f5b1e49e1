cell: icfia_gm
ports: [VDD, VSS, INP, INN, ONP, ONN, OPP, OPN, IBP, VREF]
groups:
  nmos_pair: {device: nfet_g5v0d10v5, width_um: 4.0, length_um: 1.0, fingers: 8, dummies: 2}
