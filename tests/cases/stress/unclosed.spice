* stress test cells with a subcircuit left open
.subckt pair VDD VSS G GB A B
XN1 A G B VSS sg13_lv_nmos w=1u l=0.13u
