wake_short bench: detector bias after the shortest sleep, column dark
* ============================================================================
* benches/wake_short.sp    Wake-up after the sequencer's shortest sleep
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Timing, s
* ----------------------------------------------------------------------------
* A long reset settles the loop from the operating point, which needs INT
* high to tie every integration node. Then one frame (integrate, one clock
* with both switches off, hold and read), the sequencer's shortest sleep of
* 10 us and the wake state. The column's dark gates pull VPARK down at sleep
* entry, and this is the least time the park level has to lift them.
.param iph     = 100n
.param edge    = 2n
.param tclk    = 25n
.param tint    = 10u
.param tgap    = {tint + 2.5u}
.param thold   = {tgap + tclk}
.param tsleep  = {thold + 2.5u}
.param twake   = {tsleep + 10u}
.param tstop   = {twake + 12u}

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
* Controls at the sequencer's levels
* ----------------------------------------------------------------------------
* PD_N falls one clock after PD rises, as the sequencer drives them.
* Sleep opens both pixel switches (RST_N high, INT low) and releases CRST.
* The wake state closes the reset switch and CRST at once.
Vpd     pd_src    0  PWL(0 0 {tsleep} 0 {tsleep + edge} {vctrl} {twake} {vctrl} {twake + edge} 0)
Vpd_n   pd_n_src  0  PWL(0 {vctrl} {tsleep + tclk} {vctrl} {tsleep + tclk + edge} 0 {twake} 0 {twake + edge} {vctrl})
Vrst_n  rst_n_src 0  PWL(0 0 {tint} 0 {tint + edge} {vctrl} {thold} {vctrl} {thold + edge} 0
+                        {tsleep} 0 {tsleep + edge} {vctrl} {twake} {vctrl} {twake + edge} 0)
Vint    int_src   0  PWL(0 {vctrl} {tgap} {vctrl} {tgap + edge} 0)
Vint_n  int_n_src 0  PWL(0 0 {tgap} 0 {tgap + edge} {vctrl})
Vcrst   crst_src  0  PWL(0 {vctrl} {tsleep} {vctrl} {tsleep + edge} 0 {twake} 0 {twake + edge} {vctrl})
Vgn     gn_src    0  {vctrl}
Vlow    low_src   0  0
Rpd     pd_src    pd     1k
Rpd_n   pd_n_src  pd_n   1k
Rrst_n  rst_n_src rst_n  1k
Rint    int_src   int    1k
Rint_n  int_n_src int_n  1k
Rcrst   crst_src  crst   1k
Rgn     gn_src    gn     1k
Rgn_n   low_src   gn_n   1k
Rsel1   low_src   sel1   1k
Rsel2   low_src   sel2   1k
Rsel3   low_src   sel3   1k
Rsel4   low_src   sel4   1k

* ----------------------------------------------------------------------------
* Channel, detectors and array
* ----------------------------------------------------------------------------
* The other quads of the column are dark, which pulls VPARK furthest down
* at sleep entry.
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom piaq_detector iph={iph}
Xd2   det2 detcom piaq_detector iph={iph}
Xd3   det3 detcom piaq_detector iph={iph}
Xd4   det4 detcom piaq_detector iph={iph}
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array share=1
Xctl  vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 col vrst int int_n  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det1) v(det2) v(det3) v(det4) v(pd) v(vpark)

* times are tstop and twake - 2 us from the parameters above
tran 20n 37.025u 23.025u 0.1u
meas tran vpark_sleep find v(vpark) at=25.015u
echo "vpark_v = $&vpark_sleep"
wrdata wake_short.txt v(det1) v(det2) v(det3) v(det4) v(pd)
.endc

.end
