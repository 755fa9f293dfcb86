* ============================================================================
* drivers.sp  --  pin drivers and loads of the macro benches
* ============================================================================

* Digital pin driver, two inverters
.subckt bench_driver VDD VSS IN OUT
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XP2 OUT MID VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XN2 OUT MID VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends bench_driver

* Static trim word on the seven TRIM pins
.subckt bench_trim VDD VSS B0 B1 B2 B3 B4 B5 B6 T0 T1 T2 T3 T4 T5 T6
XD0 VDD VSS B0 T0 bench_driver
XD1 VDD VSS B1 T1 bench_driver
XD2 VDD VSS B2 T2 bench_driver
XD3 VDD VSS B3 T3 bench_driver
XD4 VDD VSS B4 T4 bench_driver
XD5 VDD VSS B5 T5 bench_driver
XD6 VDD VSS B6 T6 bench_driver
.ends bench_trim

* Trim word of a given code on the seven TRIM pins, T0 the LSB
.subckt bench_word VDD VSS T0 T1 T2 T3 T4 T5 T6 code=0
EB0 b0 VSS VDD VSS {code - 2*floor(code/2)}
EB1 b1 VSS VDD VSS {floor(code/2) - 2*floor(code/4)}
EB2 b2 VSS VDD VSS {floor(code/4) - 2*floor(code/8)}
EB3 b3 VSS VDD VSS {floor(code/8) - 2*floor(code/16)}
EB4 b4 VSS VDD VSS {floor(code/16) - 2*floor(code/32)}
EB5 b5 VSS VDD VSS {floor(code/32) - 2*floor(code/64)}
EB6 b6 VSS VDD VSS {floor(code/64) - 2*floor(code/128)}
XTRIM VDD VSS b0 b1 b2 b3 b4 b5 b6 T0 T1 T2 T3 T4 T5 T6 bench_trim
.ends bench_word
