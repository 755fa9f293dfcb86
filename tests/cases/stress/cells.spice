* stress test cells: a switch pair and a block around it

.subckt pair VDD VSS G GB A B
XN1 A G MID VSS sg13_lv_nmos w=1u l=0.13u
XN2 MID G B VSS sg13_lv_nmos w=1u l=0.13u
XP A GB
+ B VDD sg13_lv_pmos w=2u l=0.13u
CW A VSS 1f
.ends pair

.subckt block VDD VSS G GB A B
XSW VDD VSS G GB A INNER pair
RL INNER B 1k
.ends block
