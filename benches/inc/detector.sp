* ============================================================================
* benches/inc/detector.sp    Detector model of the PIAQ benches
* ============================================================================

* photocurrent leaves DET, shunt and capacitance to the detector common
.subckt piaq_detector DET DETCOM iph=100n
Iph   DET DETCOM DC {iph}
Rsh   DET DETCOM 100k
Cdet  DET DETCOM 1p
.ends piaq_detector

* same detector without shunt noise, for the noise bench
.subckt piaq_detector_quiet DET DETCOM iph=100n
Iph   DET DETCOM DC {iph}
Rsh   DET DETCOM 100k noisy=0
Cdet  DET DETCOM 1p
.ends piaq_detector_quiet

* photocurrent stepped from iph_before to iph_after at tstep, in 2 ns
.subckt piaq_detector_step DET DETCOM iph_before=0 iph_after=100n tstep=1
Iph   DET DETCOM PWL(0 {iph_before} {tstep} {iph_before} {tstep + 2n} {iph_after})
Rsh   DET DETCOM 100k
Cdet  DET DETCOM 1p
.ends piaq_detector_step
