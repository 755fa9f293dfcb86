* stress test top level
XDUT vdd 0 g gb a b block
VDD vdd 0 1.2
.end
