PIAQ loop: injection loop phase margin by Tian probe in pixel 1's gate line
* ============================================================================
* benches/loop.sp    Injection loop phase margin, Tian probe
* ============================================================================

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
* Amplifier, pixels and wire loads as in piaq_quad
* ----------------------------------------------------------------------------
XAMP    VDD VSS VREF DET1 DET2 DET3 DET4 OUT1 GATE2 GATE3 GATE4 VBN VPARK PD PD_N
+ piaq_amp5

XPIX1   VDD VSS DET1 GATE1 VRST COL RST_N INT INT_N SEL1 GN GN_N piaq_pixel
XPIX2   VDD VSS DET2 GATE2 VRST COL RST_N INT INT_N SEL2 GN GN_N piaq_pixel
XPIX3   VDD VSS DET3 GATE3 VRST COL RST_N INT INT_N SEL3 GN GN_N piaq_pixel
XPIX4   VDD VSS DET4 GATE4 VRST COL RST_N INT INT_N SEL4 GN GN_N piaq_pixel

CWD1    DET1    VSS     8f
CWD2    DET2    VSS     8f
CWD3    DET3    VSS     8f
CWD4    DET4    VSS     8f
CWG1    GATE1   VSS     8f
CWG2    GATE2   VSS     8f
CWG3    GATE3   VSS     8f
CWG4    GATE4   VSS     8f
CWCOL   COL     VSS     12f

Xdet1   DET1 DETCOM piaq_detector iph={iph}
Xdet2   DET2 DETCOM piaq_detector iph={iph}
Xdet3   DET3 DETCOM piaq_detector iph={iph}
Xdet4   DET4 DETCOM piaq_detector iph={iph}

* ----------------------------------------------------------------------------
* Tian probe between amplifier output 1 and gate line 1
* ----------------------------------------------------------------------------
VPROBE  OUT1    GATE1   DC 0 AC 0
IPROBE  0       OUT1    DC 0 AC 0

* Plain Newton from the initial guess fails on the closed loop at some
* corners and currents, and the fallback transient op leaves the loop open.
* Gmin stepping from the start converges.
.option noopiter

.control
set num_threads=1
save v(OUT1) v(DET1) vprobe#branch

* the loop must hold the detector, or the operating point is not the loop's
op
let det_error = abs(v(DET1) - 1.2)
set det_error = "$&det_error"

* voltage injection, then current injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg

* Tian's return ratio from the two runs, with the probe's plus side on the
* amplifier output and the current injected there
let loop_gain = -1/(1-1/(2*(ac1.vprobe#branch*v(OUT1) - ac1.v(OUT1)*vprobe#branch) + ac1.v(OUT1) + vprobe#branch))
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
if $det_error < 5e-3
  meas ac dc_loop_db find loop_db at=10
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
  let pm = 180 + phase_at_crossover
  echo "pm_deg = $&pm"
else
  echo "loop: the loop does not hold DET1 at the operating point, no figure"
end
.endc

.end
