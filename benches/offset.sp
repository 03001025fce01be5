PIAQ offset: detector bias of pixel 1 under mismatch
* ============================================================================
* benches/offset.sp    Detector bias of pixel 1, one mismatch sample
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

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
* no output bus in a quad bench
Xarray  VDD VSS COL VSS VBN VPARK PD PD_N VREF piaq_array

* ----------------------------------------------------------------------------
* Controls, held in the reset state
* ----------------------------------------------------------------------------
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

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

.control
set num_threads=1
save v(DET1)
tran 10n 6u

* The last two microseconds must agree, so a loop still moving off a bad
* operating point gives no figure.
meas tran bias_early avg v(DET1) from=4u to=5u
meas tran bias_late avg v(DET1) from=5u to=6u
let drift = abs(bias_late - bias_early)
if drift < 20e-6
  let bias = 1000 * (bias_late - 1.2)
  echo "bias_mv = $&bias"
else
  echo "offset: DET1 still moves by $&drift V, no figure"
end
.endc

.end
