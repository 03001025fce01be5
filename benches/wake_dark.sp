wake_dark bench: wake-up into 100 nA after dark frames, column half dark
* ============================================================================
* benches/wake_dark.sp    Wake-up into light after two dark frames
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Timing, s
* ----------------------------------------------------------------------------
* A long reset from the operating point, integration, hold and read, a 1 ms
* sleep, a second dark frame at the sequencer's times (3 us wake, 0.5 us
* reset, 2.5 us integration, one clock, hold and read), another 1 ms sleep,
* and the wake state into the light.
.param edge    = 2n
.param tclk    = 25n
.param tint1   = 10u
.param tgap1   = {tint1 + 2.5u}
.param thold1  = {tgap1 + tclk}
.param tsleep1 = {thold1 + 2.5u}
.param twake1  = {tsleep1 + 1m}
.param treset2 = {twake1 + 3u}
.param tint2   = {treset2 + 0.5u}
.param tgap2   = {tint2 + 2.5u}
.param thold2  = {tgap2 + tclk}
.param tsleep2 = {thold2 + 2.5u}
.param twake2  = {tsleep2 + 1m}
.param tstop   = {twake2 + 12u}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* The common terminal of detector 1 sits 1 mV above VREF, as an amplifier
* offset that holds its node 1 mV low would. Dark, that pixel needs a
* negative injection current, so its gate is driven to the bottom of the
* amplifier's range.
Vdd      vdd       0  {vdd}
Vref     vref_src  0  1.2
Rref     vref_src  vref  1k
Vdetcom  detcom    0  1.2
Vdetcom1 detcom1   0  1.201
Vrst     vrst_src  0  2.7
Rrst     vrst_src  vrst  1k
Vcm      vcm_src   0  1.6
Rcm      vcm_src   vcm  1k
Ibias    0  ibias  1u

* ----------------------------------------------------------------------------
* Controls at the sequencer's levels
* ----------------------------------------------------------------------------
* PD_N falls one clock after PD rises, as the sequencer drives them.
Vpd     pd_src    0  PWL(0 0 {tsleep1} 0 {tsleep1 + edge} {vctrl} {twake1} {vctrl} {twake1 + edge} 0
+                        {tsleep2} 0 {tsleep2 + edge} {vctrl} {twake2} {vctrl} {twake2 + edge} 0)
Vpd_n   pd_n_src  0  PWL(0 {vctrl} {tsleep1 + tclk} {vctrl} {tsleep1 + tclk + edge} 0 {twake1} 0 {twake1 + edge} {vctrl}
+                        {tsleep2 + tclk} {vctrl} {tsleep2 + tclk + edge} 0 {twake2} 0 {twake2 + edge} {vctrl})
Vrst_n  rst_n_src 0  PWL(0 0 {tint1} 0 {tint1 + edge} {vctrl} {thold1} {vctrl} {thold1 + edge} 0
+                        {tsleep1} 0 {tsleep1 + edge} {vctrl} {twake1} {vctrl} {twake1 + edge} 0
+                        {tint2} 0 {tint2 + edge} {vctrl} {thold2} {vctrl} {thold2 + edge} 0
+                        {tsleep2} 0 {tsleep2 + edge} {vctrl} {twake2} {vctrl} {twake2 + edge} 0)
Vint    int_src   0  PWL(0 {vctrl} {tgap1} {vctrl} {tgap1 + edge} 0
+                        {treset2} 0 {treset2 + edge} {vctrl} {tgap2} {vctrl} {tgap2 + edge} 0)
Vint_n  int_n_src 0  PWL(0 0 {tgap1} 0 {tgap1 + edge} {vctrl}
+                        {treset2} {vctrl} {treset2 + edge} 0 {tgap2} 0 {tgap2 + edge} {vctrl})
Vcrst   crst_src  0  PWL(0 {vctrl} {tsleep1} {vctrl} {tsleep1 + edge} 0 {twake1} 0 {twake1 + edge} {vctrl}
+                        {tsleep2} {vctrl} {tsleep2 + edge} 0 {twake2} 0 {twake2 + edge} {vctrl})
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
* Half of the column's other pixels are dark, half at 100 nA.
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom1 piaq_detector_step iph_before=0 iph_after=100n tstep={twake2}
Xd2   det2 detcom  piaq_detector_step iph_before=0 iph_after=100n tstep={twake2}
Xd3   det3 detcom  piaq_detector_step iph_before=0 iph_after=100n tstep={twake2}
Xd4   det4 detcom  piaq_detector_step iph_before=0 iph_after=100n tstep={twake2}
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array share=0.5
Xctl  vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 col vrst int int_n  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det1) v(det2) v(det3) v(det4) v(pd) v(vpark)

* times are tstop and twake2 - 2 us from the parameters above
tran 20n 2.035550m 2.021550m 0.5u
meas tran vpark_sleep find v(vpark) at=2.023550m
echo "vpark_v = $&vpark_sleep"
wrdata wake_dark.txt v(det1) v(det2) v(det3) v(det4) v(pd)
.endc

.end
