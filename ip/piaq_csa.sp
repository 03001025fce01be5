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
XM6   OUT   N1    VDD   VDD  sg13_hv_pmos w=93u   l=0.6u ng=8  ad=17.7p as=21.2p pd=96u  ps=120u  $ 17.5 x XM4, 70 uA: second pole over the 3 pF bus in reset
XM7   OUT   VBN   S7    VSS  sg13_hv_nmos w=175u  l=2u   ng=16 ad=33.2p as=36.5p pd=181u ps=204u  $ 70 uA, slews 1.1 pC in 16 ns
XM7S  S7    PD_N  VSS   VSS  sg13_hv_nmos w=40u   l=0.6u ng=4  ad=7.6p  as=10.6p pd=41.5u ps=62.1u $ power-down switch, 4 mV at 70 uA

* Miller capacitor of high gain. The feedback factor on the drawn bus is
* 0.071, so a small capacitor keeps the read loop fast enough to settle
* within its five clocks of SEL.
XCC1  N1    OUT   cap_cmim w=4.5u l=4.5u                                                           $ 31 fF, 22 MHz crossover

* Added in low gain, where the feedback factor is 2.8 times higher.
XCC2  CC    OUT   cap_cmim w=7.5u l=7.5u                                                           $ 86 fF, 16 MHz in low gain
XMCC  N1    GN    CC    VDD  sg13_hv_pmos w=4u    l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ on when GN is low
XMCK  CC    GN    OUT   VSS  sg13_hv_nmos w=1u    l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shorts XCC2 in high gain

* Reset closes the loop at unity feedback onto the column's 3 pF bus,
* which needs eighteen times the high-gain compensation. XCCR is switched
* on the OUT side, where an NMOS passes, and its channel doubles as the
* nulling resistor. The keeper holds CR near VCM between resets, so XCCR
* enters each reset already charged to its reset voltage and does not kick
* N1 to the rail.
XCCR  N1    CR    cap_cmim w=19u l=19u                                                             $ 0.54 pF, 17 MHz at unity feedback
XMCR  CR    CRST  OUT   VSS  sg13_hv_nmos w=0.5u  l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 10 kOhm nulls the second pole on the bus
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
XMRS  IN    CRST  OUT   VSS  sg13_hv_nmos w=8u    l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ reset, 0.64 kOhm: its pole with the bus at 84 MHz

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
