cell: icfia_gm
groups: [nmos_pair: {device: nfet_g5v0d10v5
