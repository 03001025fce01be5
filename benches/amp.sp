PIAQ amp: shared amplifier gain in the closed injection loop
* ============================================================================
* benches/amp.sp    Shared amplifier gain at 10 Hz, 100 nA
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/benches/inc/detector.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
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
.include $ROOT/benches/inc/array.sp
* no output bus in a quad bench
Xarray  VDD VSS COL VSS VBN VPARK PD PD_N VREF piaq_array
Xcontrols VDD VSS VRST RST_N INT INT_N GN GN_N piaq_array_controls

* ----------------------------------------------------------------------------
* Controls, held in the reset state
* ----------------------------------------------------------------------------
* Reset keeps the injection drain on VRST, so the loop has a DC operating
* point equal to that of integration.
VPDS    PDS     0       0
RPD     PDS     PD      1k
VPDNS   PDNS    0       {vctrl}
RPDN    PDNS    PD_N    1k
VRSTNS  RSTNS   0       0
RRSTN   RSTNS   RST_N   1k
VINTS   INTS    0       {vctrl}
RINT    INTS    INT     1k
VINTNS  INTNS   0       0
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
XQUAD   VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N piaq_quad

Xdet1   DET1 DETCOM piaq_detector iph=100n
Xdet2   DET2 DETCOM piaq_detector iph=100n
Xdet3   DET3 DETCOM piaq_detector iph=100n
Xdet4   DET4 DETCOM piaq_detector iph=100n

* small-signal photocurrent of pixel 1
IAC1    DET1    DETCOM  DC 0 AC 1n

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1
save v(DET1) v(xquad.gate1)

* the loop must hold the detector, or the operating point is not the loop's
op
let det_error = abs(v(DET1) - 1.2)
set det_error = "$&det_error"

ac dec 10 1 100
let gain = db(v(xquad.gate1) / v(DET1))
if $det_error < 5e-3
  meas ac gain_db find gain at=10
else
  echo "amp: the loop does not hold DET1 at the operating point, no figure"
end
.endc

.end
