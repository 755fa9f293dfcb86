* ============================================================================
* chopped_comparator.sp  --  chopped two-stage comparator
* ============================================================================

.subckt chopped_comparator VDD VSS VC VREF P1C P1CB P2C P2CB IBN ENI OUT

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------
* The switches only charge the gates of the pair, so a weak overdrive near
* mid-rail at ss_cold costs no tracking error. Channels are long to keep
* the off leakage on VC low at ff_hot.
XMN1 VC    P1C   INP   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ leakage on VC
XMP1 VC    P1CB  INP   VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u    $ leakage on VC
XMN2 VREF  P1C   INN   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ same as VC side
XMP2 VREF  P1CB  INN   VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u    $ same as VC side
XMN3 VREF  P2C   INP   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ same as VC side
XMP3 VREF  P2CB  INP   VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u    $ same as VC side
XMN4 VC    P2C   INN   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ leakage on VC
XMP4 VC    P2CB  INN   VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u    $ leakage on VC

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
* Every branch is built from one unit, because the kit's current is far from
* proportional to width. The tail and sink units sit at a higher drain
* voltage than the diode, so six units give about 0.35 uA against 3 nominal.
XMD1 IBN   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ diode, 2 units
XMD2 IBN   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ diode, 2 units
XMT1 TAIL  IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ tail, 6 units
XMT2 TAIL  IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ tail, 6 units
XMT3 TAIL  IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ tail, 6 units
XMT4 TAIL  IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ tail, 6 units
XMT5 TAIL  IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ tail, 6 units
XMT6 TAIL  IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ tail, 6 units
XMS1 OUT   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ sink, 6 units
XMS2 OUT   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ sink, 6 units
XMS3 OUT   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ sink, 6 units
XMS4 OUT   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ sink, 6 units
XMS5 OUT   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ sink, 6 units
XMS6 OUT   IBN   VSS   VSS sg13_lv_nmos w=1u   l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ sink, 6 units

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XMI1 MIR   INN   TAIL  VSS sg13_lv_nmos w=4u   l=1.5u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u    $ 6 um2, offset 2.3 mV
XMI2 STG1  INP   TAIL  VSS sg13_lv_nmos w=4u   l=1.5u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u    $ 6 um2, offset 2.3 mV
XML1 MIR   MIR   VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u    $ load unit, small stage 2 gate
XML2 STG1  MIR   VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u    $ load unit, small stage 2 gate

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMO1 OUT   STG1  VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u    $ 2 load units, trip tracks MIR
XMO2 OUT   STG1  VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u    $ 2 load units, trip tracks MIR

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
* With ENI low the bias source is off. IBN is grounded, the second stage is
* cut off and OUT is held low, so the logic input never floats.
XME1 ENIB  ENI   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ minimum
XME2 ENIB  ENI   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u    $ minimum
XME3 IBN   ENIB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ minimum
XME4 STG1  ENI   VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ minimum, load on STG1
XME5 OUT   ENIB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ minimum, load on OUT

.ends chopped_comparator
