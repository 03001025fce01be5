PIAQ column amplifier loop gain, Tian probe at the OTA output
* ============================================================================
* benches/csa.sp    Column amplifier phase margin, read and reset
* ============================================================================

* The loop is broken between the amplifier and its feedback network, which
* piaq_csa.sp defines as separate subcircuits for this purpose.
.include $ROOT/ip/piaq_csa.sp
.include $ROOT/benches/inc/detector.sp
* The pixel is drawn only inside the quad, so its schematic is the bus load.
.include $ROOT/ip/piaq_pixel.sp
.include $ROOT/benches/inc/array.sp

.param gn=1
.param crst=0

* ----------------------------------------------------------------------------
* Supplies, references and controls
* ----------------------------------------------------------------------------
Vdd     VDD     0       {vdd}
Ibias   VDD     IBIAS   DC 1u
Vref    VREFS   0       1.2
Rref    VREFS   VREF    1k
Vrst    VRSTS   0       2.7
Rrst    VRSTS   VRST    1k
Vcm     VCMS    0       1.6
Rcm     VCMS    VCM     1k
Vdetcom DETCOM  0       1.2
Vgate   GATES   0       2.1
Rgate   GATES   GATE    1k

Vpd     PDS     0       0
Rpd     PDS     PD      1k
Vpdn    PDNS    0       {vctrl}
Rpdn    PDNS    PD_N    1k
Vgn     GNS     0       {gn*vctrl}
Rgn     GNS     GN      1k
Vgnn    GNNS    0       {(1-gn)*vctrl}
Rgnn    GNNS    GN_N    1k
* The pixel is selected while charge is read. In reset the select switch is
* open, as the sequencer never overlaps SEL and CRST.
Vcrst   CRSTS   0       {crst*vctrl}
Rcrst   CRSTS   CRST    1k
Vsel    SELS    0       {(1-crst)*vctrl}
Rsel    SELS    SEL     1k
Vrstn   RSTNS   0       0
Rrstn   RSTNS   RST_N   1k
Vint    INTS    0       0
Rint    INTS    INT     1k
Vintn   INTNS   0       {vctrl}
Rintn   INTNS   INT_N   1k

* ----------------------------------------------------------------------------
* Channel pieces
* ----------------------------------------------------------------------------
Xbias   VDD 0 IBIAS VREF PD PD_N VBN VBP VPARK                 piaq_bias
Xarray  VDD 0 COL OUTBUS VBN VPARK PD PD_N VREF                 piaq_array
Xcontrols VDD 0 VRST RST_N INT INT_N GN GN_N piaq_array_controls
Xdecap    VRST 0 piaq_refcap
Xdet    DET DETCOM                                             piaq_detector iph=0
Xpix    VDD 0 DET GATE VRST COL RST_N INT INT_N SEL GN GN_N    piaq_pixel

XOTA    VDD 0 COL VCM OTAOUT VBN CRST GN PD PD_N               piaq_csa_ota
Vprobe  OTAOUT  CSAOUT  DC 0 AC 0
Iprobe  0       CSAOUT  DC 0 AC 0
XFB     COL CSAOUT CRST GN GN_N 0                              piaq_csa_feedback
Xbuf    VDD 0 CSAOUT OUTBUS VBP PD PD_N                        piaq_colbuf

* The bus has no DC path with the reset switch open. This resistor gives the
* operating point one, and its zero sits below 100 kHz, far under crossover.
* At slow_cold the operating point needs the extra iterations and the
* starting levels, or it falls back to a transient that has not settled.
Rdc     COL     CSAOUT  10Meg
.option itl1=1000
.nodeset v(col)=1.6 v(csaout)=1.6 v(otaout)=1.6 v(xfb.cf)=1.6

* The column's other quads as drawn, and the channel's own quad, whose
* wiring and other select devices the schematic pixel leaves out.
Xcolumn  VDD 0 COL VRST INT INT_N  piaq_array_column quads=72

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
* Each configuration takes a voltage and then a current injection. The
* reset configuration, CRST high, reloads the circuit for a new operating
* point.
.control
set num_threads=1
save v(otaout) v(csaout) i(vprobe)

* read, CRST low
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g

* reset, CRST high
alterparam crst=1
reset
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g

* combined return ratio, positive at low frequency
setplot ac2
let tv = -ac1.v(otaout)/ac1.v(csaout)
let ti = -ac2.i(vprobe)/(1+ac2.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let margin = 180+cph(loop)*180/pi
meas ac crossover_read when loopdb=0 fall=1
meas ac pm_read find margin when loopdb=0 fall=1

setplot ac4
let tv = -ac3.v(otaout)/ac3.v(csaout)
let ti = -ac4.i(vprobe)/(1+ac4.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let margin = 180+cph(loop)*180/pi
meas ac crossover_reset when loopdb=0 fall=1
meas ac pm_reset find margin when loopdb=0 fall=1

let pm_deg = min(ac2.pm_read, ac4.pm_reset)
let read_mhz = ac2.crossover_read/1e6
let reset_mhz = ac4.crossover_reset/1e6
echo "pm_read_deg = $&ac2.pm_read"
echo "pm_reset_deg = $&ac4.pm_reset"
echo "pm_deg = $&pm_deg"
echo "crossover_read_mhz = $&read_mhz"
echo "crossover_reset_mhz = $&reset_mhz"
.endc

.end
