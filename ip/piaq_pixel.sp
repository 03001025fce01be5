* ============================================================================
* ip/piaq_pixel.sp    Injection path of one pixel
* ============================================================================

.subckt piaq_pixel VDD VSS DET GATE VRST COL RST_N INT INT_N SEL GN GN_N

* ----------------------------------------------------------------------------
* Injection and gate compensation
* ----------------------------------------------------------------------------
XMINJ  D     GATE   DET    VSS  sg13_hv_nmos w=2u    l=10u  ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u  $ gm/gds near 1000 against the drain swing
XMCMP  VSS   GATE   VSS    VSS  sg13_hv_nmos w=8u    l=8u   ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ about 0.2 pF, 70 deg at slow_cold

* ----------------------------------------------------------------------------
* Reset and integrate switches
* ----------------------------------------------------------------------------
XMRST  D     RST_N  VRST   VDD  sg13_hv_pmos w=1u    l=0.6u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ 26 ns with the gate on 1 pF
XMIN   D     INT    X      VSS  sg13_hv_nmos w=0.6u  l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u  $ small drain node
XMIP   D     INT_N  X      VDD  sg13_hv_pmos w=0.6u  l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Integration and gain capacitors
* ----------------------------------------------------------------------------
XCINT  X     VSS    cap_cmim w=12.86u l=12.86u                                                            $ 0.25 pF
XMGN   X     GN_N   XG     VSS  sg13_hv_nmos w=0.6u  l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMGP   X     GN     XG     VDD  sg13_hv_pmos w=0.6u  l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XCGN   XG    VSS    cap_cmim w=22.31u l=22.31u                                                            $ 0.75 pF

* The gain capacitor is held on VRST while high gain leaves it unused, so
* it never floats and enters low gain at the reset level.
XMGR   XG    GN_N   VRST   VDD  sg13_hv_pmos w=0.6u  l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------
XMSEL  COL   SEL    X      VSS  sg13_hv_nmos w=4u    l=0.6u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ 2.3 kOhm at slow_cold

.ends piaq_pixel
