* port order case
VONP onp vss {{ design.bench.folding_n_v }}
XDUT {{ dut }} {{ design.cell }}
.end
