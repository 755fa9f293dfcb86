* ============================================================================
* rotating_integrator.sp  --  rotating-capacitor integrator CA, CB
* ============================================================================

.subckt rotating_integrator VDD VSS P1A P1AB P1S P2A P2AB P2S RST VZ VC

* CB, 4 x 1.25 pF, bottom plate on VSS
XCB0 VC VSS cap_cmim w=28.87u l=28.87u
XCB1 VC VSS cap_cmim w=28.87u l=28.87u
XCB2 VC VSS cap_cmim w=28.87u l=28.87u
XCB3 VC VSS cap_cmim w=28.87u l=28.87u

* CA, two anti-parallel 2.5 pF halves
XCA0 VC1 VC2 cap_cmim w=28.87u l=28.87u
XCA1 VC1 VC2 cap_cmim w=28.87u l=28.87u
XCA2 VC2 VC1 cap_cmim w=28.87u l=28.87u
XCA3 VC2 VC1 cap_cmim w=28.87u l=28.87u

* Ramp gates, VC side
* They close 57 to 76 ns after the flip switches, once the flip has settled,
* and carry CA's half of the ramp current. The pMOS carries the upper half
* of the ramp, in fingers of 8 um because wider single fingers of this model
* conduct less, not more. The nMOS is a stack of two, because a single off
* nMOS leaks about 2.7 nA/um at ff_hot.
XS1N1 VC1 P1A S1M VSS sg13_lv_nmos w=6u l=0.13u ng=6 as=1.8p ad=1.8p ps=12.6u pd=12.6u    $ lower half, 0.7 nA/um stacked, lag near 0.5 V
XS1N2 S1M P1A VC  VSS sg13_lv_nmos w=6u l=0.13u ng=6 as=1.8p ad=1.8p ps=12.6u pd=12.6u    $ lower half, 0.7 nA/um stacked, lag near 0.5 V
XS1P  VC1 P1AB VC VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u  $ upper half of the ramp
XS2N1 VC2 P2A S2M VSS sg13_lv_nmos w=6u l=0.13u ng=6 as=1.8p ad=1.8p ps=12.6u pd=12.6u    $ lower half, 0.7 nA/um stacked, lag near 0.5 V
XS2N2 S2M P2A VC  VSS sg13_lv_nmos w=6u l=0.13u ng=6 as=1.8p ad=1.8p ps=12.6u pd=12.6u    $ lower half, 0.7 nA/um stacked, lag near 0.5 V
XS2P  VC2 P2AB VC VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u  $ upper half of the ramp

* Flip switches
* Both sides of a phase share its S net, so they close together. The VC-side
* pair is the VSS-side pair made 20% wider, which keeps Ra/Rb near 1.2 over
* the flip at every corner. The plate that goes to VSS then peaks near
* 1.06 VREF and the plate that goes to VC stays above VSS.
XG1A VC2 P1S G1M VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u  $ Ra, stacked for leakage
XG1B G1M P1S VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XF1A VC  P1S F1M VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u   pd=3u    $ Rb, Ra/Rb 1.14 to 1.25
XF1B F1M P1S VC1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u   pd=3u
XG2A VC1 P2S G2M VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u  $ Ra, stacked for leakage
XG2B G2M P2S VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XF2A VC  P2S F2M VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u   pd=3u    $ Rb, Ra/Rb 1.14 to 1.25
XF2B F2M P2S VC2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u   pd=3u

* Reset to the restart level VZ, stacked for low leakage
XR1 VC RST NR VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ a few kOhm beside the 48 kOhm reset load
XR2 NR RST VZ VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends rotating_integrator
