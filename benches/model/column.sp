PIAQ model: charge transfer of the column amplifier and buffer
* ============================================================================
* benches/model/column.sp    Two reads of known charge, one gain
* ============================================================================

* Kit capacitors of the pixel's size from STEP to the column bus stand in
* for the selected pixel, one unit in high gain and four in low gain.
* STEP rises at the first SEL1 edge by step_a and at the second by step_b,
* so each read carries the units' value times its step, with the lin
* bench's CRST and SEL1 timing. The unit's value at the corner comes from
* its own run.

.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/array.sp

.param gn       = %GN%
.param step_a   = %STEP_A%
.param step_b   = %STEP_B%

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
.param tback    = {tselend + 4 * tclk}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
Vdd     vdd       0  {vdd}
Vref    vref_src  0  1.2
Rref    vref_src  vref  1k
Vcm     vcm_src   0  1.6
Rcm     vcm_src   vcm  1k
Vrst    vrst_src  0  2.7
Rrst    vrst_src  vrst  1k
Ibias   0  ibias  1u

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
Vcrst   crst_src  0  PWL(0 {vctrl} {tcrstend} {vctrl} {tcrstend + edge} 0
+                        {tselend} 0 {tselend + edge} {vctrl} {tcrst2} {vctrl} {tcrst2 + edge} 0)
Vsel1   sel1_src  0  PWL(0 0 {tsel} 0 {tsel + edge} {vctrl} {tselend} {vctrl} {tselend + edge} 0
+                        {tsel2} 0 {tsel2 + edge} {vctrl} {tselend2} {vctrl} {tselend2 + edge} 0)
Vstep   step_src  0  PWL(0 0 {tsel} 0 {tsel + edge} {step_a} {tback} {step_a} {tback + edge} 0
+                        {tsel2} 0 {tsel2 + edge} {step_b})
Vgn     gn_src    0  {gn * vctrl}
Vgn_n   gn_n_src  0  {(1 - gn) * vctrl}
Vlow    low_src   0  0
Vhigh   high_src  0  {vctrl}
Rpd     low_src   pd     1k
Rpd_n   high_src  pd_n   1k
Rcrst   crst_src  crst   1k
Rsel1   sel1_src  sel1   1k
Rstep   step_src  step   1k
Rgn     gn_src    gn     1k
Rgn_n   gn_n_src  gn_n   1k
Rint    low_src   int    1k
Rint_n  high_src  int_n  1k
Vstop   stop_probe 0  {tstop}

* ----------------------------------------------------------------------------
* Column amplifier, buffer, bias tree and array
* ----------------------------------------------------------------------------
Xcsa    vdd 0 col csaout vcm crst gn gn_n vbn vbp pd pd_n piaq_csa
Xbuf    vdd 0 csaout out vbp pd pd_n piaq_colbuf
Xbias   vdd 0 ibias vref pd pd_n vbn vbp vpark piaq_bias
Xarr    vdd 0 col out vbn vpark pd pd_n vref piaq_array
Xdec    vrst 0 piaq_refcap
* The column's other quads on COL, with INT low as in the reads.
Xcolumn vdd 0 col vrst int int_n piaq_array_column

* the selected pixel
%UNITS%

.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(csaout) v(out) v(sel1) v(step) v(stop_probe)
op
let run_length = v(stop_probe)
tran 1n $&run_length 0 5n
wrdata column.txt v(csaout) v(out) v(sel1) v(step)
.endc

.end
