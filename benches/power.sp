PIAQ power: active quad power over integration at 100 nA
* ============================================================================
* benches/power.sp    Quad supply power over integration, 100 nA
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The quad has its own supply source, so the bias tree and the bench
* currents stay out of the figure.
VDD     VDD     0       {vdd}
VDDQ    VDDQ    0       {vdd}
VSS     VSS     0       0
VREFS   VREFS   0       1.2
RREF    VREFS   VREF    1k
VRSTS   VRSTS   0       2.7
RRST    VRSTS   VRST    1k
VCMS    VCMS    0       1.6
RCM     VCMS    COL     1k
VDETCOM DETCOM  0       1.2

* ----------------------------------------------------------------------------
* Bias tree and array loads
* ----------------------------------------------------------------------------
IBIAS   0       IBIAS   1u
XBIAS   VDD VSS IBIAS VREF PD PD_N VBN VBP VPARK piaq_bias
* no output bus in a quad bench
Xarray  VDD VSS COL VSS VBN VPARK PD PD_N VREF piaq_array
Xcontrols VDD VSS VRST RST_N INT INT_N GN GN_N piaq_array_controls
Xdecap    VRST VSS piaq_refcap

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Reset until 0.5 us, integrate for 2.5 us, one 25 ns clock with both
* switches off, then hold.
VPDS    PDS     0       0
RPD     PDS     PD      1k
VPDNS   PDNS    0       {vctrl}
RPDN    PDNS    PD_N    1k
VRSTNS  RSTNS   0       PWL(0 0 0.5u 0 0.502u {vctrl} 3.025u {vctrl} 3.027u 0)
RRSTN   RSTNS   RST_N   1k
VINTS   INTS    0       PWL(0 {vctrl} 3u {vctrl} 3.002u 0)
RINT    INTS    INT     1k
VINTNS  INTNS   0       PWL(0 0 3u 0 3.002u {vctrl})
RINTN   INTNS   INT_N   1k
VGNS    GNS     0       {vctrl}
RGN     GNS     GN      1k
VGNNS   GNNS    0       0
RGNN    GNNS    GN_N    1k
VSELS   SELS    0       0
RSEL1   SELS    SEL1    1k
RSEL2   SELS    SEL2    1k
RSEL3   SELS    SEL3    1k
RSEL4   SELS    SEL4    1k

* ----------------------------------------------------------------------------
* Quad and detectors
* ----------------------------------------------------------------------------
XQUAD   VDDQ VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N piaq_quad

Xdet1   DET1 DETCOM piaq_detector iph=100n
Xdet2   DET2 DETCOM piaq_detector iph=100n
Xdet3   DET3 DETCOM piaq_detector iph=100n
Xdet4   DET4 DETCOM piaq_detector iph=100n

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1
save vddq#branch v(VDDQ) v(DET1)
tran 2n 3.2u 0 5n

* an open loop would draw a different current, so check the detector first
meas tran start1 find v(DET1) at=0.45u
let det_error = abs(start1 - 1.2)
if det_error < 5e-3
  let supply_power = -v(VDDQ) * vddq#branch
  meas tran quad_w avg supply_power from=0.5u to=3u
  let quad_uw = 1e6 * quad_w
  echo "quad_uw = $&quad_uw"
else
  echo "power: the loop does not hold DET1, no figure"
end
.endc

.end
