pd bench: power-down current after sequenced frames, and the wake that follows
* ============================================================================
* benches/pd.sp    Sleep current and wake-up over 33 ms sleeps
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp
.include $ROOT/benches/inc/sequencer.sp

* The sequencer runs three frames at 30 frames a second, so each of the two
* sleeps between them lasts 33.3 ms less the awake time. The sleep current
* is averaged over the last millisecond of each sleep. The clock stops
* 200 ns after the third start, which holds that frame's wake state while the
* loop settles. The first frame follows the park and the first sleep from
* the transient start, as in the frame bench.

* ----------------------------------------------------------------------------
* Timing, s
* ----------------------------------------------------------------------------
.param tstart  = 21u
.param tperiod = {1 / 30}
.param tstart2 = {tstart + tperiod}
.param tstart3 = {tstart + 2 * tperiod}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* VDD feeds only the channel. IBIAS and the detectors have their own sources.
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
* The column's other gates are dark, so VPARK falls the most at sleep entry.
Xseq  pd pd_n rst_n int int_n sel1 sel2 sel3 sel4 gn gn_n crst
+     piaq_sequencer_drive count=100 gain=1 tstart={tstart} tperiod={tperiod}
+     pause_from=50u pause_to={tstart2 - 2u}
+     pause2_from={tstart2 + 30u} pause2_to={tstart3 - 2u} pause3_from={tstart3 + 200n}
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom piaq_detector iph=100n
Xd2   det2 detcom piaq_detector iph=100n
Xd3   det3 detcom piaq_detector iph=100n
Xd4   det4 detcom piaq_detector iph=100n
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array share=1
Xctl  vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  vdd 0 col vrst int int_n  piaq_array_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrst) v(pd) v(vpark) v(det1) v(det2) v(det3) v(det4)

* Times are tstart3 + 12 us, the sleeps' last milliseconds and the held
* wake state's last 7 us from the parameters above. The step limit is coarse
* for the sleeps, and every clock edge restarts fine steps.
tran 20n 66.699667m 0 2u

meas tran supply_awake avg i(vdd) from=66.692667m to=66.699667m
meas tran supply_first avg i(vdd) from=32.353333m to=33.353333m
meas tran supply_second avg i(vdd) from=65.686667m to=66.686667m
meas tran reset_first avg i(vrst) from=32.353333m to=33.353333m
meas tran reset_second avg i(vrst) from=65.686667m to=66.686667m
meas tran vpark_first find v(vpark) at=33.353333m
meas tran vpark_second find v(vpark) at=66.686667m
let awake_ua = -supply_awake * 1e6
let first_na = -supply_first * 1e9
let second_na = -supply_second * 1e9
let worst_na = max(first_na, second_na)
let vrst_na = max(-reset_first, -reset_second) * 1e9
echo "awake_ua = $&awake_ua"
echo "first_na = $&first_na"
echo "second_na = $&second_na"
echo "current_na = $&worst_na"
echo "vrst_na = $&vrst_na"
echo "vpark_first_v = $&vpark_first"
echo "vpark_second_v = $&vpark_second"
wrdata pd.txt v(det1) v(det2) v(det3) v(det4) v(pd)
.endc

.end
