* stress test top level with a node missing on the instance
XDUT vdd 0 g gb a block
.end
