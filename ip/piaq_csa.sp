* ============================================================================
* ip/piaq_csa.sp    Column charge amplifier with reset and gain select
* ============================================================================

* The amplifier and its feedback network are separate subcircuits so that
* the csa bench can break the loop between them.

* ----------------------------------------------------------------------------
* Two-stage Miller OTA
* ----------------------------------------------------------------------------
.subckt piaq_csa_ota VDD VSS INN INP OUT VBN CRST GN PD PD_N

* input pair and tail
XM1   N1    INP   TAIL  VSS  sg13_hv_nmos w=8u    l=1u   ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ gm/ID 15 at 4 uA
XM2   D3    INN   TAIL  VSS  sg13_hv_nmos w=8u    l=1u   ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ gm/ID 15 at 4 uA
XM5   TAIL  VBN   S5    VSS  sg13_hv_nmos w=20u   l=2u   ng=2 ad=3.8p  as=6.8p  pd=20.8u ps=41.4u  $ 8 uA from VBN
XM5S  S5    PD_N  VSS   VSS  sg13_hv_nmos w=4u    l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ power-down switch

* mirror load
XM3   D3    D3    VDD   VDD  sg13_hv_pmos w=5.3u  l=0.6u ng=1 ad=1.8p  as=1.8p  pd=11.3u ps=11.3u  $ gm/ID 10 at 4 uA
XM4   N1    D3    VDD   VDD  sg13_hv_pmos w=5.3u  l=0.6u ng=1 ad=1.8p  as=1.8p  pd=11.3u ps=11.3u  $ matches XM3

* In power-down N1 is parked at VCM. Left to leakage it floats near VDD,
* and XMCC would then hold more than 3.3 V across its oxide in low gain.
XMPN  N1    PD    INP   VSS  sg13_hv_nmos w=1u    l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ park switch

* second stage
XM6   OUT   N1    VDD   VDD  sg13_hv_pmos w=46u   l=0.6u ng=4 ad=8.74p as=12.2p pd=47.5u ps=71.1u  $ 8.75 x XM4, 35 uA
XM7   OUT   VBN   S7    VSS  sg13_hv_nmos w=87.5u l=2u   ng=8 ad=16.6p as=19.9p pd=90.5u ps=113u   $ 35 uA, slews 1.1 pC in 31 ns
XM7S  S7    PD_N  VSS   VSS  sg13_hv_nmos w=20u   l=0.6u ng=2 ad=3.8p  as=6.8p  pd=20.8u ps=41.4u  $ power-down switch

* Miller capacitor of high gain
XCC1  N1    OUT   cap_cmim w=7.4u l=7.4u                                                           $ 83 fF, 16 MHz crossover

* Added in low gain. The feedback factor is 2.2 times higher there, but the
* compensation only doubles, so a dark read slews 1.2 V and settles within
* its 125 ns of SEL. The margin stays above 60 degrees.
XCC2  CC    OUT   cap_cmim w=7.5u l=7.5u                                                           $ 86 fF, 17 MHz in low gain
XMCC  N1    GN    CC    VDD  sg13_hv_pmos w=4u    l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ on when GN is low
XMCK  CC    GN    OUT   VSS  sg13_hv_nmos w=1u    l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shorts XCC2 in high gain

* Reset closes the loop at unity feedback onto the 1.2 pF bus, which needs
* seven times the high-gain compensation. XCCR is switched on the OUT side,
* where an NMOS passes, and its channel doubles as the nulling resistor.
* The keeper holds CR near VCM between resets, so XCCR enters each reset
* already charged to its reset voltage and does not kick N1 to the rail.
XCCR  N1    CR    cap_cmim w=18u l=18u                                                             $ 0.49 pF
XMCR  CR    CRST  OUT   VSS  sg13_hv_nmos w=0.5u  l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 10 kOhm
XMK0  CR    VDD   K1    VSS  sg13_hv_nmos w=0.5u  l=20u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ keeper, 1 MOhm in all
XMK1  K1    VDD   INP   VSS  sg13_hv_nmos w=0.5u  l=20u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends piaq_csa_ota

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------
* The gain capacitor is four units of the high-gain capacitor, so the ratio
* of the two gains rests on matching alone.
.subckt piaq_csa_feedback IN OUT CRST GN GN_N VSS

XCF1  IN    OUT   cap_cmim w=12.75u l=12.75u                                                       $ 0.246 pF centres the frame over corners
XCF2  CF    OUT   cap_cmim w=12.75u l=12.75u                                                       $ 3 more units: 0.984 pF in low gain
XCF3  CF    OUT   cap_cmim w=12.75u l=12.75u
XCF4  CF    OUT   cap_cmim w=12.75u l=12.75u
XMGN  IN    GN_N  CF    VSS  sg13_hv_nmos w=4u    l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ on in low gain
XMGK  CF    GN    OUT   VSS  sg13_hv_nmos w=1u    l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shorts the unused units
XMRS  IN    CRST  OUT   VSS  sg13_hv_nmos w=2u    l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reset, 2.5 kOhm

.ends piaq_csa_feedback

* ----------------------------------------------------------------------------
* Column amplifier
* ----------------------------------------------------------------------------
* VBP is not used here. The amplifier biases its PMOS devices from its own
* mirror.
.subckt piaq_csa VDD VSS IN OUT VCM CRST GN GN_N VBN VBP PD PD_N

XOTA  VDD VSS IN VCM OUT VBN CRST GN PD PD_N  piaq_csa_ota
XFB   IN OUT CRST GN GN_N VSS                 piaq_csa_feedback

.ends piaq_csa
