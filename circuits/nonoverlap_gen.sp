* ============================================================================
* nonoverlap_gen.sp  --  ordered non-overlapping phase generator
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt nonoverlap_gen_inv a y VDD VSS wn=0.15u wp=0.3u lenn=0.13u lenp=0.13u
Xn y a VSS VSS sg13_lv_nmos w={wn} l={lenn} ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}   $ minimum logic
Xp y a VDD VDD sg13_lv_pmos w={wp} l={lenp} ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}   $ twice nMOS, mobility
.ends nonoverlap_gen_inv

.subckt nonoverlap_gen_nand2 a b y VDD VSS
Xna y  a mid VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u   $ stack of two
Xnb mid b VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xpa y  a VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xpb y  b VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends nonoverlap_gen_nand2

.subckt nonoverlap_gen_nand3 a b c y VDD VSS
Xna y   a mid1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u   $ stack of three
Xnb mid1 b mid2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
Xnc mid2 c VSS  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
Xpa y   a VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xpb y   b VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xpc y   c VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
.ends nonoverlap_gen_nand3

.subckt nonoverlap_gen_nor2 a b y VDD VSS
Xna y   a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xnb y   b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xpa y   a mid VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u   $ stack of two
Xpb mid b VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
.ends nonoverlap_gen_nor2

.subckt nonoverlap_gen_nor3 a b c y VDD VSS
Xna y    a VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xnb y    b VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xnc y    c VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xpa y    a mid1 VDD sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.27p  ad=0.27p  ps=2.4u pd=2.4u   $ stack of three
Xpb mid1 b mid2 VDD sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.27p  ad=0.27p  ps=2.4u pd=2.4u
Xpc mid2 c VDD  VDD sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.27p  ad=0.27p  ps=2.4u pd=2.4u
.ends nonoverlap_gen_nor3

* Rising edge delayed, falling edge fast. Each stage has one long device on
* the slow side only, so a short low pulse at the input resets the output at
* once and never lets it through early.
.subckt nonoverlap_gen_delay a y VDD VSS lenn=1u lenp=1u wcap=0.5u lcap=1u
Xfall a  mid VDD VSS nonoverlap_gen_inv wn=0.15u wp=0.3u lenn={lenn}   lenp=0.13u
Xcap  VSS mid VSS VSS sg13_lv_nmos w={wcap} l={lcap} ng=1 as={wcap*0.3u} ad={wcap*0.3u} ps={2*(wcap+0.3u)} pd={2*(wcap+0.3u)}   $ gate capacitor
Xrise mid y   VDD VSS nonoverlap_gen_inv wn=0.3u  wp=0.15u lenn=0.13u lenp={lenp}
.ends nonoverlap_gen_delay

* ----------------------------------------------------------------------------
* One phase
* ----------------------------------------------------------------------------
* GO high asks for the phase. STATE rises after the gap and falls with GO.
* BUSY is high while any switch net of this phase is on.

.subckt nonoverlap_gen_phase GO A AB S C CB STATE BUSY VDD VSS

* gap
Xgap   GO gapd VDD VSS nonoverlap_gen_delay lenn=3u lenp=3u wcap=1u lcap=2u
Xstn   GO gapd staten VDD VSS nonoverlap_gen_nand2
Xst    staten STATE VDD VSS nonoverlap_gen_inv wn=0.3u wp=0.6u   $ drives two gates and CLK

* flip switches, both sides on one net
Xs     staten S VDD VSS nonoverlap_gen_inv wn=0.3u wp=0.6u   $ 15 fF

* ramp gates
* A waits until the flip has settled to 5% of VREF, which takes up to 52 ns
* at ss_cold, so the wide gates close with both terminals near V0.
Xdela  S dela VDD VSS nonoverlap_gen_delay lenn=10u lenp=10u wcap=1u lcap=7u   $ A 64 to 75 ns after S, drawn
Xena   STATE dela enan VDD VSS nonoverlap_gen_nand2
Xa     enan A   VDD VSS nonoverlap_gen_inv wn=0.6u  wp=1.2u   $ 20 fF
Xabpre enan abd VDD VSS nonoverlap_gen_inv wn=0.15u wp=0.3u
Xab    abd  AB  VDD VSS nonoverlap_gen_inv wn=0.6u  wp=1.2u   $ 20 fF

* chopper pair
Xdelc  A delC VDD VSS nonoverlap_gen_delay lenn=2u lenp=2u wcap=0.5u lcap=1u
Xenc   STATE delC encn VDD VSS nonoverlap_gen_nand2
Xc     encn C   VDD VSS nonoverlap_gen_inv wn=0.3u  wp=0.6u   $ 5 fF
Xcbpre encn cbd VDD VSS nonoverlap_gen_inv wn=0.15u wp=0.3u
Xcb    cbd  CB  VDD VSS nonoverlap_gen_inv wn=0.3u  wp=0.6u   $ 5 fF

* any switch net still on
Xoff   A S C alloff VDD VSS nonoverlap_gen_nor3
Xbusy  alloff AB CB BUSY VDD VSS nonoverlap_gen_nand3
.ends nonoverlap_gen_phase

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

.subckt nonoverlap_gen VDD VSS EN READY CMP ENI P1A P1AB P1S P1C P1CB P2A P2AB P2S P2C P2CB RST CLK

* comparator input
Xcmps  CMP cmpn VDD VSS nonoverlap_gen_inv lenn=0.5u lenp=0.5u   $ long, limits crowbar on the slow edge
Xcmp   cmpn cmpq VDD VSS nonoverlap_gen_inv

* run latch
* It is gated by go1, the first node to fall when P1 ends, so RUN is frozen
* a whole gap before any P2 net can rise and a late EN edge never cuts P2.
Xenn   EN enn VDD VSS nonoverlap_gen_inv
Xls    EN  go1 setn   VDD VSS nonoverlap_gen_nand2
Xlr    enn go1 resetn VDD VSS nonoverlap_gen_nand2
Xlq    setn   runn run  VDD VSS nonoverlap_gen_nand2
Xlqn   resetn run  runn VDD VSS nonoverlap_gen_nand2

* request latch
* The latch holds the request from the opening of the old chopper until a
* settle time after the new one closes. A closing chopper kicks CMP, still
* slewing, back towards the threshold of Xcmps for about 10 ns, and on the
* slowest ramp at ff and -40 C the kick crossed it and ended the new phase.
* While the inputs float before the chopper closes, the flip couples into
* them and can swing CMP the wrong way, so the blanking also covers the
* comparator's recovery (over 32 ns at ff, -40 C and 1.32 V).
Xchop  P1CB     P2CB  chopper  VDD VSS nonoverlap_gen_nand2   $ minimum, one gate load
Xblank chopper  armed VDD VSS nonoverlap_gen_delay lenn=10u lenp=10u wcap=2u lcap=9u  $ 65 to 155 ns before wiring, past the comparator recovery
Xrs    cmpq     armed cmpset   VDD VSS nonoverlap_gen_nand2   $ minimum, one gate load
Xrr    cmpn     armed cmpreset VDD VSS nonoverlap_gen_nand2   $ minimum, one gate load
Xrq    cmpset   heldn held     VDD VSS nonoverlap_gen_nand2   $ minimum, two gate loads
Xrqn   cmpreset held  heldn    VDD VSS nonoverlap_gen_nand2   $ minimum, one gate load

* request
Xreqn  held READY run reqn VDD VSS nonoverlap_gen_nand3
Xreq   reqn req VDD VSS nonoverlap_gen_inv

* phase arbitration
Xgo1   req  busy2 go1 VDD VSS nonoverlap_gen_nor2
Xgo2   reqn busy1 go2 VDD VSS nonoverlap_gen_nor2
Xph1   go1 P1A P1AB P1S P1C P1CB state1 busy1 VDD VSS nonoverlap_gen_phase
Xph2   go2 P2A P2AB P2S P2C P2CB state2 busy2 VDD VSS nonoverlap_gen_phase

* output buffers
Xenib  run enib VDD VSS nonoverlap_gen_inv
Xeni   enib ENI VDD VSS nonoverlap_gen_inv wn=0.6u wp=1.2u   $ 30 fF
Xrstn  READY run rstd VDD VSS nonoverlap_gen_nand2
Xrstb  rstd rstb VDD VSS nonoverlap_gen_inv
Xrst   rstb RST  VDD VSS nonoverlap_gen_inv wn=0.3u wp=0.6u  $ 10 fF
Xclkb  state2 clkb VDD VSS nonoverlap_gen_inv wn=0.3u wp=0.6u
Xclk   clkb   CLK  VDD VSS nonoverlap_gen_inv wn=1u   wp=2u  $ 50 fF

.ends nonoverlap_gen
