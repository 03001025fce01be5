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
