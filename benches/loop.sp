PIAQ loop: injection loop phase margin by Tian probes in the four gate lines
* ============================================================================
* benches/loop.sp    Injection loop phase margin, Tian probes
* ============================================================================

.include $ROOT/ip/piaq_bias.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
VSS     VSS     0       0
VREFS   VREFS   0       1.2
RREF    VREFS   VREF    1k
VRSTS   VRSTS   0       2.7
RRST    VRSTS   VRST    1k
VCMS    VCMS    0       1.6
RCM     VCMS    COL     1k
VDETCOM DETCOM  0       1.2

* ----------------------------------------------------------------------------
* Bias tree and array loads
* ----------------------------------------------------------------------------
IBIAS   0       IBIAS   1u
XBIAS   VDD VSS IBIAS VREF PD PD_N VBN VBP VPARK piaq_bias
* no output bus in a quad bench
Xarray  VDD VSS COL VSS VBN VPARK PD PD_N VREF piaq_array
Xcontrols VDD VSS VRST RST_N INT INT_N GN GN_N piaq_array_controls

* ----------------------------------------------------------------------------
* Controls, held in the reset state
* ----------------------------------------------------------------------------
VPDS    PDS     0       0
RPD     PDS     PD      1k
VPDNS   PDNS    0       {vctrl}
RPDN    PDNS    PD_N    1k
VRSTNS  RSTNS   0       0
RRSTN   RSTNS   RST_N   1k
VINTS   INTS    0       {vctrl}
RINT    INTS    INT     1k
VINTNS  INTNS   0       0
RINTN   INTNS   INT_N   1k
VGNS    GNS     0       {vctrl}
RGN     GNS     GN      1k
VGNNS   GNNS    0       0
RGNN    GNNS    GN_N    1k
VSELS   SELS    0       0
RSEL1   SELS    SEL1    1k
RSEL2   SELS    SEL2    1k
RSEL3   SELS    SEL3    1k
RSEL4   SELS    SEL4    1k

* ----------------------------------------------------------------------------
* Quad with its gate lines opened
* ----------------------------------------------------------------------------
* piaq.loop_bench writes piaq_quad_probed from the quad that signoff supplies:
* OUTk is the amplifier side of gate line k and GATEk the gates it drives.
XQUAD   VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N OUT1 OUT2 OUT3 OUT4
+ GATE1 GATE2 GATE3 GATE4 piaq_quad_probed

Xdet1   DET1 DETCOM piaq_detector iph={iph}
Xdet2   DET2 DETCOM piaq_detector iph={iph}
Xdet3   DET3 DETCOM piaq_detector iph={iph}
Xdet4   DET4 DETCOM piaq_detector iph={iph}

* ----------------------------------------------------------------------------
* Tian probes between each amplifier output and its gate line
* ----------------------------------------------------------------------------
VPROBE1 OUT1    GATE1   DC 0 AC 0
VPROBE2 OUT2    GATE2   DC 0 AC 0
VPROBE3 OUT3    GATE3   DC 0 AC 0
VPROBE4 OUT4    GATE4   DC 0 AC 0
IPROBE1 0       OUT1    DC 0 AC 0
IPROBE2 0       OUT2    DC 0 AC 0
IPROBE3 0       OUT3    DC 0 AC 0
IPROBE4 0       OUT4    DC 0 AC 0

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

* The column's other quads on COL, last so that the design's mismatch
* draws stay where they were.
Xcolumn  VDD VSS COL VRST INT INT_N  piaq_array_column

.control
set num_threads=1
save v(OUT1) v(DET1) vprobe1#branch

* the loop must hold the detector, or the operating point is not the loop's
op
let det_error = abs(v(DET1) - 1.2)
set det_error = "$&det_error"

* Pixel 1 alone (ac1, ac2), then all four lines driven together (ac3, ac4),
* the common mode of uniform light and wake-up. Each pair is a voltage
* injection followed by a current injection.
alter @vprobe1[acmag] = 1
ac dec 40 10 100meg
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 40 10 100meg
alter @iprobe1[acmag] = 0

alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
alter @vprobe3[acmag] = 1
alter @vprobe4[acmag] = 1
ac dec 40 10 100meg
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @vprobe3[acmag] = 0
alter @vprobe4[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
alter @iprobe3[acmag] = 1
alter @iprobe4[acmag] = 1
ac dec 40 10 100meg

* Tian's return ratio from each pair, read on line 1, with the probe's plus
* side on the amplifier output and the current injected there
let single = -1/(1-1/(2*(ac1.vprobe1#branch*ac2.v(OUT1) - ac1.v(OUT1)*ac2.vprobe1#branch) + ac1.v(OUT1) + ac2.vprobe1#branch))
let common = -1/(1-1/(2*(ac3.vprobe1#branch*ac4.v(OUT1) - ac3.v(OUT1)*ac4.vprobe1#branch) + ac3.v(OUT1) + ac4.vprobe1#branch))
let single_db = db(single)
let single_phase = 180/pi*cph(single)
let common_db = db(common)
let common_phase = 180/pi*cph(common)
if $det_error < 5e-3
  meas ac dc_loop_db find single_db at=10
  meas ac crossover_hz when single_db=0 fall=1
  meas ac phase_single find single_phase when single_db=0 fall=1
  meas ac common_crossover_hz when common_db=0 fall=1
  meas ac phase_common find common_phase when common_db=0 fall=1
  let pm_single = 180 + phase_single
  let pm_common = 180 + phase_common
  let pm = (pm_single + pm_common - abs(pm_single - pm_common)) / 2
  echo "pm_single_deg = $&pm_single"
  echo "pm_common_deg = $&pm_common"
  echo "pm_deg = $&pm"
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt single_db single_phase common_db common_phase
else
  echo "loop: the loop does not hold DET1 at the operating point, no figure"
end
.endc

.end
