* ============================================================================
* beta_bias.sp  --  beta-multiplier bias with start-up
* ============================================================================

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------

.subckt beta_bias_inv VDD VSS IN OUT
* At ff and 105 C a 0.13 um pMOS leaks about 10 nA/um, so the pMOS is
* longer. The nMOS is stacked instead, because the kit's nMOS threshold
* falls with channel length and a longer nMOS leaks more.
XMP  OUT IN VDD VDD sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u  $ long for leakage
XMN1 OUT IN MID VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ stacked for leakage
XMN2 MID IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ stacked for leakage
.ends beta_bias_inv

* ----------------------------------------------------------------------------
* Bias block
* ----------------------------------------------------------------------------

.subckt beta_bias VDD VSS ENI IBN READY

* enable
XENB VDD VSS ENI ENB beta_bias_inv

* core, 58 nA per branch
* MN1 and MN2 have equal W/L. Their gate-source difference comes from the
* threshold step between 1 um and 4 um channels, which falls with temperature
* and offsets the rising thermal voltage. The current then holds within 5 %
* over the corners, where a plain 4:1 weak-inversion pair gave -34 % and +54 %.
* The step shrinks in the fast process, so fast transistors with slow
* passives give only 68 % of the typical current. The resistor is sized for
* 80 nA there, which keeps the comparator a tenth inside its delay limit.
XMP1 PB  PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ mirror unit, long for matching
XMP2 NB  PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ mirror unit
XMN1 NB  NB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ short channel, higher threshold
XMN2 PB  NB SRC VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ long channel, same W/L
XR1  SRC BOT VSS rppd w=0.5u l=62.765u b=29                                     $ 30 strips, 0.98 MOhm, 117 nA out
XMNE BOT ENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ cuts MN2 leakage when off, 5 kOhm on
XCPB PB  VDD cap_cmim w=5u l=5u                                                   $ holds PB at VDD on a ramp

* output mirror, 117 nA
XMPO1 IBN PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ two units
XMPO2 IBN PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ two units

* mirror row ends
XMPX1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ dummy unit
XMPX2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ dummy unit

* off state
XMPD PB ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ mirror gates to VDD
XMND NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ core gates to VSS

* start-up
* The kick sources current into NB until a copy of the mirror has charged
* STARTED, then stops, so no current flows once the core runs. XCST keeps
* STARTED low on a supply ramp, where the gate of XMPK1 and the drain of XMPS
* would otherwise pull it up with VDD and disable the kick.
XMPS  STARTED PB      VDD  VDD sg13_lv_pmos w=2u    l=4u    ng=1 as=0.6p   ad=0.6p   ps=4.6u pd=4.6u  $ one unit, quick release
XMNSR STARTED ENB     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ reset
XCST  STARTED VSS     cap_cmim w=6u l=6u                                                                 $ outweighs coupling to VDD
XMPK1 KICK    STARTED VDD  VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ limits the kick
XMPK2 NB      ENB     KICK VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ gate, long for leakage

* ready
* A copy of the mirror charges DONE against a smaller nMOS copy, so READY
* follows the bias current after a delay set by XCR and falls again if the
* current collapses. The nMOS copy is stacked to keep its drain voltage off
* the short channel. XMPR is short because a 4 um copy gives up about 3 fC
* of channel charge to PB as DONE reaches VDD, which pulls the output
* current 2 % low for 2 us after READY. The delay alone would end inside a
* 10 us supply ramp, so the ramp hold below keeps DONE low while VDD rises.
XMPR  DONE PB  VDD VDD sg13_lv_pmos w=0.6u  l=1.2u  ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u  $ one unit, short channel
XMNR1 DONE NB  RS1 VSS sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ under a third of a unit
XMNR2 RS1  NB  RS2 VSS sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ under a third of a unit
XMNR3 RS2  NB  VSS VSS sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ under a third of a unit
XMNRR DONE ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ reset
XCR   DONE VSS cap_cmim w=13u l=13u                                                             $ READY 0.5 us after settling at the fastest crossing
XINV1 VDD VSS DONE  DONEB beta_bias_inv
XINV2 VDD VSS DONEB READY beta_bias_inv

* ramp hold
* XCRD turns the supply slope into a current, mirrored four times onto DONE.
* A 10 us ramp gives about 200 nA, three times the largest charging current
* of DONE, and the hold lets go within about 0.5 us of the ramp's end. XMSG
* opens once DONE trips, so a later supply step cannot drop READY.
XCRD  SLEW VDD cap_cmim w=18u l=18u                                                                    $ 0.49 pF, 52 nA at 0.11 V/us
XMSD  SLEW SLEW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ short channel, low leakage at ff_hot
XMSR1 SR   SLEW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ four units, 0.15 um lost the hold under mismatch
XMSR2 SR   SLEW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ four units
XMSR3 SR   SLEW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ four units
XMSR4 SR   SLEW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ four units
XMSG  DONE DONEB SR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum

.ends beta_bias
