noise bench: readout noise estimate at 100 nA, high gain
* ============================================================================
* benches/noise.sp    Readout noise estimate from .noise and kT/C
* ============================================================================

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. Pixel 1's injection current noise is
* weighted by the 2.5 us integration window, the column's output noise is
* taken whole (a sample folds the full band), both reads of a frame count,
* and kT/C is added for the two pixel resets and the two column resets.

.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* The integration nodes are isolated in the hold state and have no DC path,
* so each node gets a 1 TOhm shunt. Its noise current, 0.13 fA/rtHz, is far
* below the injection current's. With 10 TOhm the operating point fails.
.option rshunt=1e12

.param tint   = 2.5u
.param cint   = 0.25p
.param cf     = 0.246p

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
Vdd     vdd       0  {vdd}
Vref    vref_src  0  1.2
Rref    vref_src  vref  1k
Vdetcom detcom    0  1.2
Vrst    vrst_src  0  2.7
Rrst    vrst_src  vrst  1k
Vcm     vcm_src   0  1.6 ac 1
Rcm     vcm_src   vcm  1k
Ibias   0  ibias  1u
Xbias   vdd 0 ibias vref pd pd_n vbn vbp vpark piaq_bias

* ----------------------------------------------------------------------------
* Controls: hold state, so the injection current flows from VRST
* ----------------------------------------------------------------------------
* The reset switch is a PMOS, so no fully-on hv NMOS sits in the path.
Vlow    low_src   0  0
Vhigh   high_src  0  {vctrl}
Rpd     low_src   pd     1k
Rpd_n   high_src  pd_n   1k
Rrst_n  low_src   rst_n  1k
Rint    low_src   int    1k
Rint_n  high_src  int_n  1k
Rgn     high_src  gn     1k
Rgn_n   low_src   gn_n   1k
Rsel    low_src   sel    1k
Rcrst   low_src   crst   1k

* ----------------------------------------------------------------------------
* Quad, with pixel 1's detector current through an ammeter
* ----------------------------------------------------------------------------
* The detector node carries the injection current of pixel 1 and, above
* the integration window's band, only the node's own few femtofarads.
.include $ROOT/ip/piaq_quad.sp
Xquad   vdd 0 vref vrst det1 det2 det3 det4 colq rst_n int int_n sel sel sel sel gn gn_n
+       vbn vpark pd pd_n piaq_quad
Vmeter  det1d det1  0
Hmeter  inoise 0  Vmeter 1
Rcolq   vcm   colq  1k
Xd1     det1d detcom piaq_detector_quiet iph=100n
Xd2     det2 detcom piaq_detector_quiet iph=100n
Xd3     det3 detcom piaq_detector_quiet iph=100n
Xd4     det4 detcom piaq_detector_quiet iph=100n

* ----------------------------------------------------------------------------
* Column in the read state: pixel capacitance and bus at the input
* ----------------------------------------------------------------------------
* The 1 TOhm path, without noise, only gives the operating point a DC level.
Xcsa    vdd 0 col csaout vcm crst gn gn_n vbn vbp pd pd_n piaq_csa
Xbuf    vdd 0 csaout out vbp pd pd_n piaq_colbuf
Cpixel  col 0 {cint}
Rdc     col csaout 1e12 noisy=0
Xarr    vdd 0 col out vbn vpark pd pd_n vref piaq_array
Xctl    vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* temperature for kT/C
Btemp   kelvin 0 V = temper + 273.15
Rtemp   kelvin 0 1

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 col vrst int int_n  piaq_array_column

.control
set num_threads=1

op
let kt = 1.380649e-23 * v(kelvin)

* pixel: injection current noise weighted by the integration window
noise v(inoise) Vcm dec 20 1 1g
setplot noise1
let window = (sin(pi * frequency * 2.5e-6) / (pi * frequency))^2
let charge = integ(onoise_spectrum^2 * window)
let pixel_v2 = charge[length(charge) - 1] / 0.246e-12^2
setplot const
let pixel_v2 = noise1.pixel_v2

* column: output noise of amplifier and buffer, whole band
noise v(out) Vcm dec 20 1 1g
setplot noise3
let column = integ(onoise_spectrum^2)
let column_v2 = column[length(column) - 1]
setplot const
let column_v2 = noise3.column_v2

* two reads and two resets of each kind per frame
let ktc_v2 = 2 * op1.kt / 0.25e-12 * (0.25 / 0.246)^2 + 2 * op1.kt / 0.246e-12
let total = sqrt(pixel_v2 + 2 * column_v2 + ktc_v2)
let pixel_uv = sqrt(pixel_v2) * 1e6
let column_uv = sqrt(2 * column_v2) * 1e6
let ktc_uv = sqrt(ktc_v2) * 1e6
let total_uv = total * 1e6
echo "pixel_uv = $&pixel_uv"
echo "column_uv = $&column_uv"
echo "ktc_uv = $&ktc_uv"
echo "total_uv = $&total_uv"
.endc

.end
