PIAQ offset: detector bias of the quad's pixels under mismatch
* ============================================================================
* benches/offset.sp    Detector bias and dead pixels, one mismatch sample
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

.param iph_run = 100n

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
Xcontrols VDD VSS VRST RST_N INT INT_N GN GN_N piaq_array_controls
Xdecap    VRST VSS piaq_refcap

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Reset until the loop has settled at 6 us, then 2.5 us of integration and
* one clock with both switches off.
VPDS    PDS     0       0
RPD     PDS     PD      1k
VPDNS   PDNS    0       {vctrl}
RPDN    PDNS    PD_N    1k
VRSTNS  RSTNS   0       PWL(0 0 6u 0 6.002u {vctrl} 8.525u {vctrl} 8.527u 0)
RRSTN   RSTNS   RST_N   1k
VINTS   INTS    0       PWL(0 {vctrl} 8.5u {vctrl} 8.502u 0)
RINT    INTS    INT     1k
VINTNS  INTNS   0       PWL(0 0 8.5u 0 8.502u {vctrl})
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

Xdet1   DET1 DETCOM piaq_detector iph={iph_run}
Xdet2   DET2 DETCOM piaq_detector iph={iph_run}
Xdet3   DET3 DETCOM piaq_detector iph={iph_run}
Xdet4   DET4 DETCOM piaq_detector iph={iph_run}

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1
save v(DET1) v(DET2) v(DET3) v(DET4)
save v(xquad.xpix1_x) v(xquad.xpix2_x) v(xquad.xpix3_x) v(xquad.xpix4_x)

* ----------------------------------------------------------------------------
* Detector bias and swing at 100 nA
* ----------------------------------------------------------------------------
tran 10n 8.6u
meas tran early1 avg v(DET1) from=4u to=5u
meas tran early2 avg v(DET2) from=4u to=5u
meas tran early3 avg v(DET3) from=4u to=5u
meas tran early4 avg v(DET4) from=4u to=5u
meas tran late1 avg v(DET1) from=5u to=6u
meas tran late2 avg v(DET2) from=5u to=6u
meas tran late3 avg v(DET3) from=5u to=6u
meas tran late4 avg v(DET4) from=5u to=6u
meas tran start1 find v(xquad.xpix1_x) at=6u
meas tran start2 find v(xquad.xpix2_x) at=6u
meas tran start3 find v(xquad.xpix3_x) at=6u
meas tran start4 find v(xquad.xpix4_x) at=6u
meas tran end1 find v(xquad.xpix1_x) at=8.5u
meas tran end2 find v(xquad.xpix2_x) at=8.5u
meas tran end3 find v(xquad.xpix3_x) at=8.5u
meas tran end4 find v(xquad.xpix4_x) at=8.5u
let bias1 = 1000 * (late1 - 1.2)
let bias2 = 1000 * (late2 - 1.2)
let bias3 = 1000 * (late3 - 1.2)
let bias4 = 1000 * (late4 - 1.2)
let bright1 = start1 - end1
let bright2 = start2 - end2
let bright3 = start3 - end3
let bright4 = start4 - end4

* The last two microseconds of reset must agree, so a loop still moving off
* a bad operating point gives no figure.
let moving = 0
if abs(late1 - early1) > 20e-6
  let moving = 1
end
if abs(late2 - early2) > 20e-6
  let moving = 1
end
if abs(late3 - early3) > 20e-6
  let moving = 1
end
if abs(late4 - early4) > 20e-6
  let moving = 1
end
setplot const
let bias1 = tran1.bias1
let bias2 = tran1.bias2
let bias3 = tran1.bias3
let bias4 = tran1.bias4
let bright1 = tran1.bright1
let bright2 = tran1.bright2
let bright3 = tran1.bright3
let bright4 = tran1.bright4
let moving = tran1.moving

* ----------------------------------------------------------------------------
* Swing at 10 nA
* ----------------------------------------------------------------------------
alterparam iph_run = 10n
reset
tran 10n 8.6u
meas tran start1 find v(xquad.xpix1_x) at=6u
meas tran start2 find v(xquad.xpix2_x) at=6u
meas tran start3 find v(xquad.xpix3_x) at=6u
meas tran start4 find v(xquad.xpix4_x) at=6u
meas tran end1 find v(xquad.xpix1_x) at=8.5u
meas tran end2 find v(xquad.xpix2_x) at=8.5u
meas tran end3 find v(xquad.xpix3_x) at=8.5u
meas tran end4 find v(xquad.xpix4_x) at=8.5u
setplot const
let dim1 = tran2.start1 - tran2.end1
let dim2 = tran2.start2 - tran2.end2
let dim3 = tran2.start3 - tran2.end3
let dim4 = tran2.start4 - tran2.end4

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The row takes one value a sample, pixel 1's, and the other three are
* printed beside it.
* A pixel is cut off when it integrates under a tenth of its 0.1 V at 10 nA,
* and over range when 100 nA takes its integration node down by more than
* 1.2 V.
if moving > 0
  echo "offset: a detector still moves at the end of reset, no figure"
else
  let cut_off = 0
  let over_range = 0
  echo "bias_mv = $&bias1"
  echo "* pixel 1 swings $&dim1 V at 10 nA and $&bright1 V at 100 nA"
  if dim1 < 0.01
    let cut_off = cut_off + 1
  end
  if bright1 > 1.2
    let over_range = over_range + 1
  end
  echo "bias_pixel2_mv = $&bias2"
  echo "* pixel 2 swings $&dim2 V at 10 nA and $&bright2 V at 100 nA"
  if dim2 < 0.01
    let cut_off = cut_off + 1
  end
  if bright2 > 1.2
    let over_range = over_range + 1
  end
  echo "bias_pixel3_mv = $&bias3"
  echo "* pixel 3 swings $&dim3 V at 10 nA and $&bright3 V at 100 nA"
  if dim3 < 0.01
    let cut_off = cut_off + 1
  end
  if bright3 > 1.2
    let over_range = over_range + 1
  end
  echo "bias_pixel4_mv = $&bias4"
  echo "* pixel 4 swings $&dim4 V at 10 nA and $&bright4 V at 100 nA"
  if dim4 < 0.01
    let cut_off = cut_off + 1
  end
  if bright4 > 1.2
    let over_range = over_range + 1
  end
  let cut_off_share = cut_off / 4
  let over_range_share = over_range / 4
  echo "cut_off_pixels = $&cut_off"
  echo "over_range_pixels = $&over_range"
  echo "cut_off_share = $&cut_off_share"
  echo "over_range_share = $&over_range_share"
end
.endc

.end
