* missing value case
VONP onp vss {{ design.bench.no_such_value }}
.end
