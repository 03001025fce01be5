PIAQ model: dark pixel 1 through the chain's reset, integration and reads
* ============================================================================
* benches/model/pixel.sp    Switch steps of the integration node, dark
* ============================================================================

* The quad alone, with the lin bench's timing. SEL1 joins the integration
* node to COL, which the bench holds at VCM, so the node is read just before
* each SEL1 rise, as the column would find it. In the dark the node stays
* near VRST, so a second run with VRST at the lit pixel's end level gives the
* integrate switch's step where the lit pixel opens it.

.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

.param gn       = 1
.param iph      = 0
.param level    = 2.7

* ----------------------------------------------------------------------------
* Timing, s, as in the lin bench
* ----------------------------------------------------------------------------
.param edge     = 2n
.param tclk     = 25n
.param trelease = 0.5u
.param tint     = 2.5u
.param tintend  = {trelease + tint}
.param thold    = {tintend + tclk}
.param tslot    = {thold + 4 * tclk}
.param tcrstend = {tslot + 6 * tclk}
.param tsel     = {tcrstend + tclk}
.param tselend  = {tsel + 5 * tclk}
.param tpixend  = {tselend + 20 * tclk}
.param tcrst2   = {tpixend + 6 * tclk}
.param tsel2    = {tcrst2 + tclk}
.param tselend2 = {tsel2 + 5 * tclk}
.param tstop    = {tselend2 + tclk}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
VSS     VSS     0       0
VREFS   VREFS   0       1.2
RREF    VREFS   VREF    1k
VRSTS   VRSTS   0       {level}
RRST    VRSTS   VRST    1k
VCMS    VCMS    0       1.6
RCM     VCMS    COL     1k
VDETCOM DETCOM  0       1.2
IBIAS   0       IBIAS   1u
XBIAS   VDD VSS IBIAS VREF PD PD_N VBN VBP VPARK piaq_bias
Xarray  VDD VSS COL VSS VBN VPARK PD PD_N VREF piaq_array
Xcontrols VDD VSS VRST RST_N INT INT_N GN GN_N piaq_array_controls
Xdecap    VRST VSS piaq_refcap

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
VRSTNS  RSTNS   0  PWL(0 0 {trelease} 0 {trelease + edge} {vctrl} {thold} {vctrl} {thold + edge} 0)
VINTS   INTS    0  PWL(0 {vctrl} {tintend} {vctrl} {tintend + edge} 0
+                      {tselend} 0 {tselend + edge} {vctrl} {tpixend} {vctrl} {tpixend + edge} 0)
VINTNS  INTNS   0  PWL(0 0 {tintend} 0 {tintend + edge} {vctrl}
+                      {tselend} {vctrl} {tselend + edge} 0 {tpixend} 0 {tpixend + edge} {vctrl})
VSEL1S  SEL1S   0  PWL(0 0 {tsel} 0 {tsel + edge} {vctrl} {tselend} {vctrl} {tselend + edge} 0
+                      {tsel2} 0 {tsel2 + edge} {vctrl} {tselend2} {vctrl} {tselend2 + edge} 0)
VGNS    GNS     0  {gn * vctrl}
VGNNS   GNNS    0  {(1 - gn) * vctrl}
VLOW    LOW     0  0
VHIGH   HIGH    0  {vctrl}
RPD     LOW     PD      1k
RPDN    HIGH    PD_N    1k
RRSTN   RSTNS   RST_N   1k
RINT    INTS    INT     1k
RINTN   INTNS   INT_N   1k
RSEL1   SEL1S   SEL1    1k
RSEL2   LOW     SEL2    1k
RSEL3   LOW     SEL3    1k
RSEL4   LOW     SEL4    1k
RGN     GNS     GN      1k
RGNN    GNNS    GN_N    1k
VSTOP   STOP    0  {tstop}

* ----------------------------------------------------------------------------
* Quad and detectors
* ----------------------------------------------------------------------------
XQUAD   VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N piaq_quad

Xdet1   DET1 DETCOM piaq_detector iph={iph}
Xdet2   DET2 DETCOM piaq_detector iph={iph}
Xdet3   DET3 DETCOM piaq_detector iph={iph}
Xdet4   DET4 DETCOM piaq_detector iph={iph}

.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(%X%) v(sel1) v(rst_n) v(int) v(stop)
op
let run_length = v(STOP)
setplot const
let run_length = op1.run_length

* high gain, then low gain, each at VRST and at the end level
tran 1n $&run_length 0 5n
wrdata pixel_1.txt v(%X%) v(sel1) v(rst_n) v(int)
alterparam level = %LOW_1%
reset
tran 1n $&run_length 0 5n
wrdata pixel_1_low.txt v(%X%) v(sel1) v(rst_n) v(int)
alterparam gn = 0
alterparam level = 2.7
reset
tran 1n $&run_length 0 5n
wrdata pixel_0.txt v(%X%) v(sel1) v(rst_n) v(int)
alterparam level = %LOW_0%
reset
tran 1n $&run_length 0 5n
wrdata pixel_0_low.txt v(%X%) v(sel1) v(rst_n) v(int)
.endc

.end
