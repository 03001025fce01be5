PIAQ inj: injection efficiency of the four pixels of one quad
* ============================================================================
* benches/inj.sp    Injection efficiency, loop gain and detector bias
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_bias.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

.param iph_run   = 100n
.param gain_high = 1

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

* each ammeter reads the injection current, from the pixel into its detector
VAM1    DET1    DETD1   0
VAM2    DET2    DETD2   0
VAM3    DET3    DETD3   0
VAM4    DET4    DETD4   0

Xdet1   DETD1 DETCOM piaq_detector iph={iph_run}
Xdet2   DETD2 DETCOM piaq_detector iph={iph_run}
Xdet3   DETD3 DETCOM piaq_detector iph={iph_run}
Xdet4   DETD4 DETCOM piaq_detector iph={iph_run}

* small-signal photocurrents, enabled one at a time
IAC1    DETD1   DETCOM  DC 0 AC 0
IAC2    DETD2   DETCOM  DC 0 AC 0
IAC3    DETD3   DETCOM  DC 0 AC 0
IAC4    DETD4   DETCOM  DC 0 AC 0

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1
save vam1#branch vam2#branch vam3#branch vam4#branch v(DETD1) v(DETD2) v(DETD3) v(DETD4)
save v(xquad.gate1) v(xquad.gate2) v(xquad.gate3) v(xquad.gate4)

* A failed operating point falls back to a transient one and can leave the
* loop open, so every analysis must start with the detectors held.
set failures = 0

* ----------------------------------------------------------------------------
* Amplifier gain and injection gm at 100 nA, reset state
* ----------------------------------------------------------------------------
* The ammeter current over the gate-source voltage is gm, since the source
* moves only 1/A as much as the gate.
alterparam iph_run = 100n
alterparam gain_high = 1
reset
op
let det_error = max(abs(v(DETD1) - 1.2), abs(v(DETD4) - 1.2))
if det_error > 5e-3
  set failures = 1
end
foreach k 1 2 3 4
  alter iac$k acmag = 1
  ac dec 10 1 100
  let amp_gain = mag(v(xquad.gate$k) / v(DETD$k))
  let inj_gm = mag(i(vam$k) / (v(xquad.gate$k) - v(DETD$k)))
  meas ac a_pixel find amp_gain at=10
  meas ac gm_pixel find inj_gm at=10
  set a$k = "$&a_pixel"
  set gm$k = "$&gm_pixel"
  alter iac$k acmag = 0
end

* ----------------------------------------------------------------------------
* Integration windows over the detector steps
* ----------------------------------------------------------------------------
foreach gain 1 0
  foreach step 0 10 50 95 100 105
    let current = $step * 1e-9
    alterparam iph_run = $&current
    alterparam gain_high = $gain
    reset
    tran 2n 3.2u 0 5n

    meas tran q1 integ vam1#branch from=0.5u to=3u
    meas tran q2 integ vam2#branch from=0.5u to=3u
    meas tran q3 integ vam3#branch from=0.5u to=3u
    meas tran q4 integ vam4#branch from=0.5u to=3u
    set q1g$gain$step = "$&q1"
    set q2g$gain$step = "$&q2"
    set q3g$gain$step = "$&q3"
    set q4g$gain$step = "$&q4"
    let charge_fc = 1e15 * q1
    echo "charge_fc = $&charge_fc"

    meas tran bias1 avg v(DETD1) from=0.5u to=3u
    meas tran bias2 avg v(DETD2) from=0.5u to=3u
    meas tran bias3 avg v(DETD3) from=0.5u to=3u
    meas tran bias4 avg v(DETD4) from=0.5u to=3u
    let bias_mean = 1000 * ((bias1 + bias2 + bias3 + bias4) / 4 - 1.2)
    set biasg$gain$step = "$&bias_mean"

    meas tran start1 find v(DETD1) at=0.45u
    meas tran start4 find v(DETD4) at=0.45u
    let det_error = max(abs(start1 - 1.2), abs(start4 - 1.2))
    if $step > 0
      if det_error > 5e-3
        let count = $failures + 1
        set failures = "$&count"
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let photocharge = 10e-9 * 2.5e-6
let rd = 100e3

if $failures > 0
  echo "inj: $failures analyses started with the loop open, no figures"
else
  let eff = ($q1g1105 - $q1g195) / photocharge
  echo "eff = $&eff"
  let eff = ($q2g1105 - $q2g195) / photocharge
  echo "eff = $&eff"
  let eff = ($q3g1105 - $q3g195) / photocharge
  echo "eff = $&eff"
  let eff = ($q4g1105 - $q4g195) / photocharge
  echo "eff = $&eff"

  let eff_low = ($q1g0105 - $q1g095) / photocharge
  echo "eff_low_gain = $&eff_low"

  let loop = $a1 * $gm1 * rd
  let eff_equation = loop / (1 + loop)
  let gm_us = 1e6 * $gm1
  echo "a_gain = $a1"
  echo "gm_us = $&gm_us"
  echo "eff_equation = $&eff_equation"
  let loop = $a2 * $gm2 * rd
  let eff_equation = loop / (1 + loop)
  let gm_us = 1e6 * $gm2
  echo "a_gain = $a2"
  echo "gm_us = $&gm_us"
  echo "eff_equation = $&eff_equation"
  let loop = $a3 * $gm3 * rd
  let eff_equation = loop / (1 + loop)
  let gm_us = 1e6 * $gm3
  echo "a_gain = $a3"
  echo "gm_us = $&gm_us"
  echo "eff_equation = $&eff_equation"
  let loop = $a4 * $gm4 * rd
  let eff_equation = loop / (1 + loop)
  let gm_us = 1e6 * $gm4
  echo "a_gain = $a4"
  echo "gm_us = $&gm_us"
  echo "eff_equation = $&eff_equation"

  echo "bias_mean_mv = $biasg1100"
end
.endc

.end
