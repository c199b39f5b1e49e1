cell: icfia_gm
ports: [VDD, VSS]
groups:
  nmos_pair: {device: nfet_g5v0d10v5, width_um: 5.0, length_um: 1.0}
