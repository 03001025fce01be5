frame bench: a sequenced frame of the channel after a real sleep
* ============================================================================
* benches/frame.sp    Two frames of the channel run by the sequencer
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp
.include $ROOT/benches/inc/sequencer.sp

* The sequencer starts in sleep, where every integration node is isolated and
* has no DC path. The operating point then falls back to ngspice's transient
* start, with the injection gates near 0 V as at power-up. After reset the
* channel wakes for 10 us to set the park level, sleeps for 10 us, and the
* first frame's 10 us wake brings the loop up. That frame is only printed.
* The judged frame starts 104 us after the first one ends, with the 3 us
* wake of every later frame.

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
* Sequencer, channel, detectors and array
* ----------------------------------------------------------------------------
* Starts at 21 us and 141 us, integration of 100 clocks, and the clock
* paused in the sleep between the frames.
Xseq  pd pd_n rst_n int int_n sel1 sel2 sel3 sel4 gn gn_n crst
+     piaq_sequencer_drive count=100 gain=1 tstart=21u tperiod=120u pause_from=50u pause_to=139u
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom piaq_detector iph=100n
Xd2   det2 detcom piaq_detector iph=90n
Xd3   det3 detcom piaq_detector iph=80n
Xd4   det4 detcom piaq_detector iph=70n
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array
Xctl  vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 col vrst int int_n  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran 1n 150.5u 0 5n
wrdata frame.txt v(out) v(xdut.csaout) v(sel1) v(sel2) v(sel3) v(sel4) v(rst_n) v(int) v(pd)
+ v(det1) v(det2) v(det3) v(det4)
+ v(xdut.xquad.xpix1_x) v(xdut.xquad.xpix2_x) v(xdut.xquad.xpix3_x) v(xdut.xquad.xpix4_x)
write frame.raw
.endc

.end
