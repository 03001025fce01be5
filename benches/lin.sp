lin bench: output against photocurrent at a fixed integration time
* ============================================================================
* benches/lin.sp    Linearity of pixel 1 through the column, one gain
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Steps of about 0.1 V of output. All four detectors carry the swept
* current, as in uniform light, so the shared amplifier sees its common mode.
.param gn       = 1
.param point    = 0
.param istep    = {gn > 0.5 ? 10n : 40n}
.param iph      = {point * istep}

* ----------------------------------------------------------------------------
* Timing, s, with the sequencer's clock of 25 ns and 2 ns edges
* ----------------------------------------------------------------------------
* The run starts in reset, where INT ties the integration node to VRST and
* CRST ties the column amplifier, so the operating point has no floating
* node. The other three pixels' read slots are left out, since pixel 1 is
* isolated through them.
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
Vdd     vdd       0  {vdd}
Vref    vref_src  0  1.2
Rref    vref_src  vref  1k
Vdetcom detcom    0  1.2
Vrst    vrst_src  0  2.7
Rrst    vrst_src  vrst  1k
Vcm     vcm_src   0  1.6
Rcm     vcm_src   vcm  1k
Ibias   0  ibias  1u

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
Vrst_n  rst_n_src 0  PWL(0 0 {trelease} 0 {trelease + edge} {vctrl} {thold} {vctrl} {thold + edge} 0)
Vint    int_src   0  PWL(0 {vctrl} {tintend} {vctrl} {tintend + edge} 0
+                        {tselend} 0 {tselend + edge} {vctrl} {tpixend} {vctrl} {tpixend + edge} 0)
Vint_n  int_n_src 0  PWL(0 0 {tintend} 0 {tintend + edge} {vctrl}
+                        {tselend} {vctrl} {tselend + edge} 0 {tpixend} 0 {tpixend + edge} {vctrl})
Vcrst   crst_src  0  PWL(0 {vctrl} {tcrstend} {vctrl} {tcrstend + edge} 0
+                        {tselend} 0 {tselend + edge} {vctrl} {tcrst2} {vctrl} {tcrst2 + edge} 0)
Vsel1   sel1_src  0  PWL(0 0 {tsel} 0 {tsel + edge} {vctrl} {tselend} {vctrl} {tselend + edge} 0
+                        {tsel2} 0 {tsel2 + edge} {vctrl} {tselend2} {vctrl} {tselend2 + edge} 0)
Vgn     gn_src    0  {gn * vctrl}
Vgn_n   gn_n_src  0  {(1 - gn) * vctrl}
Vlow    low_src   0  0
Vhigh   high_src  0  {vctrl}
Rpd     low_src   pd     1k
Rpd_n   high_src  pd_n   1k
Rrst_n  rst_n_src rst_n  1k
Rint    int_src   int    1k
Rint_n  int_n_src int_n  1k
Rcrst   crst_src  crst   1k
Rsel1   sel1_src  sel1   1k
Rsel2   low_src   sel2   1k
Rsel3   low_src   sel3   1k
Rsel4   low_src   sel4   1k
Rgn     gn_src    gn     1k
Rgn_n   gn_n_src  gn_n   1k

* The photocurrent and the run length are read back through these sources,
* since .param values are out of reach of the control block.
Vphoto  photocurrent 0  {iph}
Vstop   stop_probe   0  {tstop}

* ----------------------------------------------------------------------------
* Channel, detectors and array
* ----------------------------------------------------------------------------
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom piaq_detector iph={iph}
Xd2   det2 detcom piaq_detector iph={iph}
Xd3   det3 detcom piaq_detector iph={iph}
Xd4   det4 detcom piaq_detector iph={iph}
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array
Xctl  vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* Plain Newton from the initial guess failed at one photocurrent point of
* the extracted quad at slow_cold, and the fallback transient op stopped on
* a timestep too small. Gmin stepping from the start converges.
.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 col vrst int int_n  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.csaout) v(xdut.xquad.xpix1_x) v(sel1) v(int) v(rst_n) v(photocurrent) v(stop_probe)

op
let run_length = v(stop_probe)
setplot const
let run_length = op1.run_length

* Loop vectors live in the const plot, so each new run leaves them in view.
* 16 points from dark take the output past 1.2 V in either gain at every corner.
let point = 0
while point < 16
  alterparam point = $&point
  reset
  tran 1n $&run_length 0 5n
  set name = "lin_$&point"
  wrdata {$name}.txt v(out) v(xdut.csaout) v(xdut.xquad.xpix1_x) v(sel1) v(int) v(rst_n) v(photocurrent)
  let point = point + 1
end
.endc

.end
