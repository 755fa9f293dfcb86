* ============================================================================
* nonoverlap_fixture.sp  --  loads, pins and stimulus of nonoverlap_gen
* ============================================================================

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each switch net sees the gate of a kit device plus wire. Gate sizes follow
* the integrator and chopper switches.

.subckt nonoverlap_loads ENI P1A P1AB P1S P1C P1CB P2A P2AB P2S P2C P2CB RST CLK VDD VSS
Xg1a  VSS P1A  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg1ab VDD P1AB VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg1s  VSS P1S  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg1c  VSS P1C  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xg1cb VDD P1CB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xg2a  VSS P2A  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg2ab VDD P2AB VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg2s  VSS P2S  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg2c  VSS P2C  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xg2cb VDD P2CB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xgrst VSS RST  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xgeni VSS ENI  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xgcn  clkin CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xgcp  clkin CLK VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
C1a   P1A  VSS 16f
C1ab  P1AB VSS 16f
C1s   P1S  VSS 18f
C1c   P1C  VSS 4f
C1cb  P1CB VSS 4f
C2a   P2A  VSS 16f
C2ab  P2AB VSS 16f
C2s   P2S  VSS 18f
C2c   P2C  VSS 4f
C2cb  P2CB VSS 4f
Crst  RST  VSS 8f
Ceni  ENI  VSS 26f
Cclk  CLK  VSS 48f
.ends nonoverlap_loads

* ----------------------------------------------------------------------------
* Pin driver
* ----------------------------------------------------------------------------
* Two kit inverters give EN and READY a real output impedance and edge.

.subckt nonoverlap_drive A Y VDD
Xn1 mid A 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xp1 mid A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xn2 Y mid 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xp2 Y mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends nonoverlap_drive

* ----------------------------------------------------------------------------
* Stimulus of the running case
* ----------------------------------------------------------------------------
* The values below set the timing case of the nonoverlap bench. The enable
* race and the chopper kick change them with alterparam.
* CMP edges c1 to c9 alternate rising and falling.

.param tramp  = 5u
.param ten    = 8u
.param tfall  = 1
.param tready = 11u
.param tedge  = 30n
.param c1     = 14u
.param c2     = 17u
.param c3     = 20u
.param c4     = 23u
.param c5     = 26u
.param c6     = 29u
.param c7     = 32u
.param c8     = 47.259u
.param c9     = 62.518u
.param kick   = 0
.param race   = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Every supply ramps from 0 V with all nodes at 0 V (uic), so the timing
* case is also the power-up test.

Vdut vdut 0 PWL(0 0 {tramp} {vdd})
Vaux vaux 0 PWL(0 0 {tramp} {vdd})

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* EN and READY come through kit inverters, because a plain 1 kOhm source on
* READY stopped the transient with a timestep too small. The 100 kOhm
* resistor and 10 fF stand in for the comparator's second stage.

Vready readys  0       PWL(0 0 {tready} 0 {tready+2n} {vdd})
Xready readys  ready   vaux nonoverlap_drive
Cready ready   0       5f
Ven    ens     enrace  PWL(0 0 {ten} 0 {ten+2n} {vdd} {tfall-1n} {vdd} {tfall+1n} 0)
Xen    ens     en      vaux nonoverlap_drive
Cen    en      0       5f
Vcmp   cmps    cmprace PWL(0 0
+ {c1} 0 {c1+tedge} {vdd}  {c2} {vdd} {c2+tedge} 0
+ {c3} 0 {c3+tedge} {vdd}  {c4} {vdd} {c4+tedge} 0
+ {c5} 0 {c5+tedge} {vdd}  {c6} {vdd} {c6+tedge} 0
+ {c7} 0 {c7+tedge} {vdd}  {c8} {vdd} {c8+tedge} 0
+ {c9} 0 {c9+tedge} {vdd})
Vcmpr  cmprace 0       PULSE(0 {race*vdd} 3u {tedge} {tedge} {1u-tedge} 2u)
Rcmp   cmps    cmp     100k
Ccmp   cmp     0       10f

* ----------------------------------------------------------------------------
* Enable race
* ----------------------------------------------------------------------------
* With race at 1, CMP toggles every 1 us from 3 us and eleven cases follow
* each other every 4 us. In case k the CMP rise at 3 + 4 (k - 1) us is the
* race trip, whose pin crosses VDD/2 about 16 ns later, and EN falls at
* offk from that crossing. The CMP rise 2 us later shows that the run has
* stopped, and EN rises again 3.5 us after the trip, in P1. The race
* sources sit in series with the EN and CMP sources above and are zero
* while race is 0.

.param off1  = -20n
.param off2  = -5n
.param off3  = -2n
.param off4  = -1n
.param off5  = -0.5n
.param off6  = 0
.param off7  = 0.5n
.param off8  = 1n
.param off9  = 2n
.param off10 = 5n
.param off11 = 20n
Vrace  enrace  0       PWL(0 0
+ {3u+16n+off1-1n} 0 {3u+16n+off1+1n} {-race*vdd} {3u+3.5u} {-race*vdd} {3u+3.502u} 0
+ {7u+16n+off2-1n} 0 {7u+16n+off2+1n} {-race*vdd} {7u+3.5u} {-race*vdd} {7u+3.502u} 0
+ {11u+16n+off3-1n} 0 {11u+16n+off3+1n} {-race*vdd} {11u+3.5u} {-race*vdd} {11u+3.502u} 0
+ {15u+16n+off4-1n} 0 {15u+16n+off4+1n} {-race*vdd} {15u+3.5u} {-race*vdd} {15u+3.502u} 0
+ {19u+16n+off5-1n} 0 {19u+16n+off5+1n} {-race*vdd} {19u+3.5u} {-race*vdd} {19u+3.502u} 0
+ {23u+16n+off6-1n} 0 {23u+16n+off6+1n} {-race*vdd} {23u+3.5u} {-race*vdd} {23u+3.502u} 0
+ {27u+16n+off7-1n} 0 {27u+16n+off7+1n} {-race*vdd} {27u+3.5u} {-race*vdd} {27u+3.502u} 0
+ {31u+16n+off8-1n} 0 {31u+16n+off8+1n} {-race*vdd} {31u+3.5u} {-race*vdd} {31u+3.502u} 0
+ {35u+16n+off9-1n} 0 {35u+16n+off9+1n} {-race*vdd} {35u+3.5u} {-race*vdd} {35u+3.502u} 0
+ {39u+16n+off10-1n} 0 {39u+16n+off10+1n} {-race*vdd} {39u+3.5u} {-race*vdd} {39u+3.502u} 0
+ {43u+16n+off11-1n} 0 {43u+16n+off11+1n} {-race*vdd} {43u+3.5u} {-race*vdd} {43u+3.502u} 0)

* ----------------------------------------------------------------------------
* Chopper kick
* ----------------------------------------------------------------------------
* Closing a chopper pushes CMP back towards the level it has just left, up
* when P1C closes and down when P2C closes. The kick current follows the
* difference of a 2 ns and a 20 ns lag of the chopper net, so it starts as
* the chopper closes, peaks about 5 ns later and decays over 20 ns. Only
* closing edges kick.

Ek1   k1  0 p1c 0 1
Rk1f  k1  k1f 2k
Ck1f  k1f 0   1p
Rk1s  k1  k1s 20k
Ck1s  k1s 0   1p
Ek2   k2  0 p2c 0 1
Rk2f  k2  k2f 2k
Ck2f  k2f 0   1p
Rk2s  k2  k2s 20k
Ck2s  k2s 0   1p
Bkick 0 cmp I = {kick} * (max(v(k1f) - v(k1s), 0) - max(v(k2f) - v(k2s), 0))

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

Xdut vdut 0 en ready cmp eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst clk nonoverlap_gen
Xload eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst clk vdut 0 nonoverlap_loads

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The 1 TOhm shunt on every node keeps the stack nodes of the gates from
* floating with no conductance. Without it the transient stopped at a P1
* turn-off with a timestep too small. It adds at most about 1 pA a node.

.option rshunt=1e12
