PIAQ model: quad operating point and small-signal terms, reset state
* ============================================================================
* benches/model/quad.sp    Loop gain, gm, gate line and leak of pixel 1
* ============================================================================

* piaq.model_bench fills in the names between percent signs from the quad it
* is given: the gate line, the injection drain and the injection device.

.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

.param iph_run = 100n
.param gain_high = 1

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
VSS     VSS     0       0
VREFS   VREFS   0       1.2
RREF    VREFS   VREF    1k
VRSTS   VRSTS   0       DC 2.7 AC 0
RRST    VRSTS   VRST    1k
VCMS    VCMS    0       1.6
RCM     VCMS    COL     1k
VDETCOM DETCOM  0       1.2

* ----------------------------------------------------------------------------
* Bias tree and array loads
* ----------------------------------------------------------------------------
IBIAS   0       IBIAS   1u
XBIAS   VDD VSS IBIAS VREF PD PD_N VBN VBP VPARK piaq_bias
Xarray  VDD VSS COL VSS VBN VPARK PD PD_N VREF piaq_array
Xcontrols VDD VSS VRST RST_N INT INT_N GN GN_N piaq_array_controls
Xdecap    VRST VSS piaq_refcap

* ----------------------------------------------------------------------------
* Controls, held in the reset state
* ----------------------------------------------------------------------------
* The reset switch ties the drain to VRST, so a step of VRST sets the drain
* level of the operating point and an AC source on it moves the drain.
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
VGNS    GNS     0       {vctrl*gain_high}
RGN     GNS     GN      1k
VGNNS   GNNS    0       {vctrl*(1-gain_high)}
RGNN    GNNS    GN_N    1k
VSELS   SELS    0       0
RSEL1   SELS    SEL1    1k
RSEL2   SELS    SEL2    1k
RSEL3   SELS    SEL3    1k
RSEL4   SELS    SEL4    1k

* ----------------------------------------------------------------------------
* Quad, ammeters and detectors
* ----------------------------------------------------------------------------
XQUAD   VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N piaq_quad

VAM1    DET1    DETD1   0
VAM2    DET2    DETD2   0
VAM3    DET3    DETD3   0
VAM4    DET4    DETD4   0

Xdet1   DETD1 DETCOM piaq_detector iph={iph_run}
Xdet2   DETD2 DETCOM piaq_detector iph={iph_run}
Xdet3   DETD3 DETCOM piaq_detector iph={iph_run}
Xdet4   DETD4 DETCOM piaq_detector iph={iph_run}

* small-signal probes of pixel 1: photocurrent and gate-line current
IAC1    DETD1   DETCOM  DC 0 AC 0
IGATE   0       %GATE%  DC 0 AC 0

.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point at 100 nA
* ----------------------------------------------------------------------------
op
let bias_lit = v(DETD1) - 1.2
let gate_v = v(%GATE%)
let gmb_op = @%DEVICE%[gmb]
echo "bias_lit_v = $&bias_lit"
echo "gate_v = $&gate_v"
echo "gmb = $&gmb_op"

* ----------------------------------------------------------------------------
* Loop gain and injection gm, as the inj bench takes them
* ----------------------------------------------------------------------------
alter iac1 acmag = 1
ac lin 1 10 10
let amp_gain = mag(v(%GATE%) / v(DETD1))
let inj_gm = mag(i(vam1) / (v(%GATE%) - v(DETD1)))
echo "amp_gain = $&amp_gain"
echo "gm = $&inj_gm"
alter iac1 acmag = 0

* ----------------------------------------------------------------------------
* Amplifier transconductance and gate-line capacitance
* ----------------------------------------------------------------------------
* With a current into the gate line the loop returns it through the amplifier,
* so the detector moves by i / gm_amp, and the quadrature part of the detector
* swing against the gate swing gives the line's capacitance.
alter igate acmag = 1
ac lin 1 1k 1k
let gm_amp = real(1 / v(DETD1))
let gate_cap = -gm_amp * imag(v(DETD1)) / (2 * pi * 1e3 * real(v(%GATE%)))
echo "gm_amp = $&gm_amp"
echo "gate_cap = $&gate_cap"
alter igate acmag = 0

* ----------------------------------------------------------------------------
* Drain levels: output conductance and the charge the shunt takes
* ----------------------------------------------------------------------------
* At each level the drain moves with VRST, and the ammeter's quadrature
* current per volt of drain is the charge the shunt takes as the drain falls.
alter vrsts acmag = 1
foreach level %LEVELS%
  alter vrsts dc = $level
  op
  let drain_v = v(%DRAIN%)
  let ratio = @%DEVICE%[gds] / @%DEVICE%[gm]
  echo "drain_v = $&drain_v"
  echo "gds_over_gm = $&ratio"
  ac lin 1 10k 10k
  let leak = imag(i(vam1) / v(%DRAIN%)) / (2 * pi * 1e4)
  echo "leak_ac = $&leak"
end
alter vrsts acmag = 0
alter vrsts dc = 2.7

* ----------------------------------------------------------------------------
* Dark operating point
* ----------------------------------------------------------------------------
alterparam iph_run = 0
reset
op
let bias_dark = v(DETD1) - 1.2
echo "bias_dark_v = $&bias_dark"
.endc

.end
