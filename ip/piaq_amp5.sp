* ============================================================================
* ip/piaq_amp5.sp    Five-branch shared amplifier of the quad
* ============================================================================

.subckt piaq_amp5 VDD VSS VREF IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4
+ VBN VPARK PD PD_N

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* The switch sits above the tail device, whose source stays on VSS. The
* device then keeps its gate charge through sleep, so the column's tails
* draw almost nothing from VBN at wake-up.
XMT    FOOT  VBN   VSS   VSS  sg13_hv_nmos w=10u  l=2u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ 4 uA from VBN, eight units of 0.5 uA
XMTS   TAIL  PD_N  FOOT  VSS  sg13_hv_nmos w=10u  l=0.6u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ drops under 2 mV

* ----------------------------------------------------------------------------
* Input devices, common branch first
* ----------------------------------------------------------------------------
XMI0A  D0    VREF  TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ four units halve the shared error
XMI0B  D0    VREF  TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XMI0C  D0    VREF  TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XMI0D  D0    VREF  TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XMI1   D1    IN1   TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u $ 50 um2 unit for matching
XMI2   D2    IN2   TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XMI3   D3    IN3   TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
XMI4   D4    IN4   TAIL  VSS  sg13_hv_nmos w=10u  l=5u   ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u

* ----------------------------------------------------------------------------
* NMOS cascodes
* ----------------------------------------------------------------------------
XMC0   N0    VCN   D0    VSS  sg13_hv_nmos w=16u  l=1u   ng=4 ad=3.52p  as=4.4p   pd=20.4u  ps=26.2u  $ four times the pixel cascode
XMC1   OUT1  VCN   D1    VSS  sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ input drains 0.23 V over the tail
XMC2   OUT2  VCN   D2    VSS  sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMC3   OUT3  VCN   D3    VSS  sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMC4   OUT4  VCN   D4    VSS  sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* ----------------------------------------------------------------------------
* PMOS mirror loads and their cascodes
* ----------------------------------------------------------------------------
XMP0A  S0    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ four units, mirror 4:1
XMP0B  S0    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMP0C  S0    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMP0D  S0    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMP1   S1    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ 20 um2 unit for matching
XMP2   S2    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMP3   S3    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMP4   S4    NG    VDD   VDD  sg13_hv_pmos w=4u   l=5u   ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* The mirror gate line is held on its own capacitance through power-down,
* so wake-up starts the loads at their working current. At fast_hot the
* switch gate sits 0.3 V under VDD, and the long device keeps the leak onto
* the line to about 0.2 V in a 1 ms sleep.
XMH    N0    PD    NG    VDD  sg13_hv_pmos w=0.3u l=5u   ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

XMQ0   N0    VCP   S0    VDD  sg13_hv_pmos w=8u   l=1u   ng=2 ad=1.36p  as=2.72p  pd=8.68u  ps=17.36u $ four times the pixel cascode
XMQ1   R1    VCP   S1    VDD  sg13_hv_pmos w=2u   l=1u   ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u  $ mirror Vsd near 0.3 V
XMQ2   R2    VCP   S2    VDD  sg13_hv_pmos w=2u   l=1u   ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMQ3   R3    VCP   S3    VDD  sg13_hv_pmos w=2u   l=1u   ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMQ4   R4    VCP   S4    VDD  sg13_hv_pmos w=2u   l=1u   ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* The pixel loads stay biased through power-down, so these switches cut
* their path to the parked outputs.
XMS1   OUT1  PD    R1    VDD  sg13_hv_pmos w=0.6u l=1u   ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMS2   OUT2  PD    R2    VDD  sg13_hv_pmos w=0.6u l=1u   ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMS3   OUT3  PD    R3    VDD  sg13_hv_pmos w=0.6u l=1u   ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMS4   OUT4  PD    R4    VDD  sg13_hv_pmos w=0.6u l=1u   ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
XMBS   BFOOT VBN   VSS   VSS  sg13_hv_nmos w=0.4u l=2u   ng=1 ad=0.136p as=0.136p pd=1.48u  ps=1.48u  $ 0.16 uA from VBN, source on VSS as in the tail
XMBSS  VCP   PD_N  BFOOT VSS  sg13_hv_nmos w=1u   l=0.6u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBD   VCP   VCP   VDD   VDD  sg13_hv_pmos w=0.3u l=5u   ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u  $ high density sets VCP
XMBF   VCN   VCP   VDD   VDD  sg13_hv_pmos w=0.3u l=5u   ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMBN   VCN   VCN   TAIL  VSS  sg13_hv_nmos w=0.3u l=10u  ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u  $ rides on the tail node

* ----------------------------------------------------------------------------
* Output park switches
* ----------------------------------------------------------------------------
* These PMOS switches are on in power-down and hold every injection gate
* near its working level, so wake-up moves the gates by tens of millivolts.
XMK1   OUT1  PD_N  VPARK VDD  sg13_hv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMK2   OUT2  PD_N  VPARK VDD  sg13_hv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMK3   OUT3  PD_N  VPARK VDD  sg13_hv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMK4   OUT4  PD_N  VPARK VDD  sg13_hv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u

.ends piaq_amp5
