PIAQ model: injection current noise of pixel 1 at 100 nA, hold state
* ============================================================================
* benches/model/noise.sp    Noise current into the detector, for the window
* ============================================================================

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the model weights this spectrum by the integration window
* and calls the result an estimate. The detector shunt is noiseless, as in
* the noise bench, and the integration nodes, isolated in hold, get 1 TOhm
* shunts for the operating point.

.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

.option rshunt=1e12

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
Xarr    vdd 0 colq 0 vbn vpark pd pd_n vref piaq_array
Xctl    vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* hold state: the reset switch, a PMOS, carries the injection current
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

Xquad   vdd 0 vref vrst det1 det2 det3 det4 colq rst_n int int_n sel sel sel sel gn gn_n
+       vbn vpark pd pd_n piaq_quad
Vmeter  det1d det1  0
Hmeter  inoise 0  Vmeter 1
Rcolq   vcm   colq  1k
Xd1     det1d detcom piaq_detector_quiet iph=100n
Xd2     det2 detcom piaq_detector_quiet iph=100n
Xd3     det3 detcom piaq_detector_quiet iph=100n
Xd4     det4 detcom piaq_detector_quiet iph=100n

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 colq vrst int int_n  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let held = v(det1) - 1.2
echo "noise_bias_v = $&held"
noise v(inoise) Vcm dec 20 1 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
