* ============================================================================
* drivers.sp  --  pin drivers and loads of the macro benches
* ============================================================================
* The pins that the benches drive are CMOS gate inputs of the macro, so a
* driver is a source that follows the driver's own supply, high when its
* input is high: through 1 kOhm for a pin that switches, directly for the
* static trim word. Ideal sources keep the bench's own transistors out of
* every time step.

* Digital pin driver: OUT follows IN scaled to the supply, IN from 0 to vdd
.subckt bench_driver VDD VSS IN OUT
BD D VSS V = v(VDD, VSS) * min(max(v(IN, VSS) / {vdd}, 0), 1)
RD D OUT 1k   $ source resistance of the driver
.ends bench_driver

* Trim word on the seven TRIM pins, each bit from 0 to vdd
.subckt bench_trim VDD VSS B0 B1 B2 B3 B4 B5 B6 T0 T1 T2 T3 T4 T5 T6
XD0 VDD VSS B0 T0 bench_driver
XD1 VDD VSS B1 T1 bench_driver
XD2 VDD VSS B2 T2 bench_driver
XD3 VDD VSS B3 T3 bench_driver
XD4 VDD VSS B4 T4 bench_driver
XD5 VDD VSS B5 T5 bench_driver
XD6 VDD VSS B6 T6 bench_driver
.ends bench_trim

* Static trim word of a given code on the seven TRIM pins, T0 the LSB
.subckt bench_word VDD VSS T0 T1 T2 T3 T4 T5 T6 code=0
EB0 T0 VSS VDD VSS {code - 2*floor(code/2)}
EB1 T1 VSS VDD VSS {floor(code/2) - 2*floor(code/4)}
EB2 T2 VSS VDD VSS {floor(code/4) - 2*floor(code/8)}
EB3 T3 VSS VDD VSS {floor(code/8) - 2*floor(code/16)}
EB4 T4 VSS VDD VSS {floor(code/16) - 2*floor(code/32)}
EB5 T5 VSS VDD VSS {floor(code/32) - 2*floor(code/64)}
EB6 T6 VSS VDD VSS {floor(code/64) - 2*floor(code/128)}
.ends bench_word
