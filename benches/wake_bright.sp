wake_bright bench: wake-up into 100 nA after a bright low-gain frame
* ============================================================================
* benches/wake_bright.sp    Wake-up after a bright low-gain frame
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Timing, s
* ----------------------------------------------------------------------------
* A long reset settles the loop from the operating point, which needs INT
* high to tie every integration node. Then one low-gain frame at 480 nA,
* the low-gain full scale, a 1 ms sleep and the wake state into 100 nA.
.param edge    = 2n
.param tclk    = 25n
.param tint    = 10u
.param tgap    = {tint + 2.5u}
.param thold   = {tgap + tclk}
.param tsleep  = {thold + 2.5u}
.param twake   = {tsleep + 1m}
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
Vgn     gn_src    0  0
Vhigh   high_src  0  {vctrl}
Vlow    low_src   0  0
Rpd     pd_src    pd     1k
Rpd_n   pd_n_src  pd_n   1k
Rrst_n  rst_n_src rst_n  1k
Rint    int_src   int    1k
Rint_n  int_n_src int_n  1k
Rcrst   crst_src  crst   1k
Rgn     gn_src    gn     1k
Rgn_n   high_src  gn_n   1k
Rsel1   low_src   sel1   1k
Rsel2   low_src   sel2   1k
Rsel3   low_src   sel3   1k
Rsel4   low_src   sel4   1k

* ----------------------------------------------------------------------------
* Channel, detectors and array
* ----------------------------------------------------------------------------
* Every other pixel of the column is at the low-gain full scale too, so
* every gate sits near the park level.
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom piaq_detector_step iph_before=480n iph_after=100n tstep={twake}
Xd2   det2 detcom piaq_detector_step iph_before=480n iph_after=100n tstep={twake}
Xd3   det3 detcom piaq_detector_step iph_before=480n iph_after=100n tstep={twake}
Xd4   det4 detcom piaq_detector_step iph_before=480n iph_after=100n tstep={twake}
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array share=0 ibright=480n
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
tran 20n 1.027025m 1.013025m 0.5u
meas tran vpark_sleep find v(vpark) at=1.015025m
echo "vpark_v = $&vpark_sleep"
wrdata wake_bright.txt v(det1) v(det2) v(det3) v(det4) v(pd)
.endc

.end
