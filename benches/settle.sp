PIAQ column settling after a dark pixel
* ============================================================================
* benches/settle.sp    Column read slot after a dark read
* ============================================================================

.include $ROOT/benches/inc/detector.sp
* The pixel is drawn only inside the quad, so its schematic is the bus load.
.include $ROOT/ip/piaq_pixel.sp
.include $ROOT/benches/inc/array.sp

.param gn=1

* ----------------------------------------------------------------------------
* Supplies and references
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

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* A first read moves the column to the dark level, the pixel is reset
* again, and the read slot from 1250 ns is the one written out: CRST for
* six clocks, as the sequencer gives it, then 200 ns with both low and
* 400 ns of SEL. The sequencer gives one clock and five, but these windows
* are stretched here so that a settling time longer than the slot is
* measured, not cut off.
Vpd     PDS     0       0
Rpd     PDS     PD      1k
Vpdn    PDNS    0       {vctrl}
Rpdn    PDNS    PD_N    1k
Vgn     GNS     0       {gn*vctrl}
Rgn     GNS     GN      1k
Vgnn    GNNS    0       {(1-gn)*vctrl}
Rgnn    GNNS    GN_N    1k
Vrstn   RSTNS   0       0
Rrstn   RSTNS   RST_N   1k

Vint    INTS    0       PWL(0 {vctrl} 500n {vctrl} 502n 0 775n 0 777n {vctrl} 1250n {vctrl} 1252n 0)
Rint    INTS    INT     1k
Vintn   INTNS   0       PWL(0 0 500n 0 502n {vctrl} 775n {vctrl} 777n 0 1250n 0 1252n {vctrl})
Rintn   INTNS   INT_N   1k
Vcrst   CRSTS   0       PWL(0 {vctrl} 600n {vctrl} 602n 0 1250n 0 1252n {vctrl} 1400n {vctrl} 1402n 0)
Rcrst   CRSTS   CRST    1k
Vsel    SELS    0       PWL(0 0 625n 0 627n {vctrl} 750n {vctrl} 752n 0 1600n 0 1602n {vctrl} 2000n {vctrl} 2002n 0)
Rsel    SELS    SEL     1k

* ----------------------------------------------------------------------------
* Channel pieces
* ----------------------------------------------------------------------------
* The pixel's integration node is charged to VRST through INT and then held
* with INT low, so the detector side takes no part in the read.
Xbias   VDD 0 IBIAS VREF PD PD_N VBN VBP VPARK                 piaq_bias
Xarray  VDD 0 COL out VBN VPARK PD PD_N VREF                    piaq_array
Xcontrols VDD 0 VRST RST_N INT INT_N GN GN_N piaq_array_controls
Xdecap    VRST 0 piaq_refcap
Xdet    DET DETCOM                                             piaq_detector iph=0
Xpix    VDD 0 DET GATE VRST COL RST_N INT INT_N SEL GN GN_N    piaq_pixel
Xcsa    VDD 0 COL CSAOUT VCM CRST GN GN_N VBN VBP PD PD_N      piaq_csa
Xbuf    VDD 0 CSAOUT out VBP PD PD_N                           piaq_colbuf

* The column's other quads as drawn, and the channel's own quad, whose
* wiring and other select devices the schematic pixel leaves out.
Xcolumn  VDD 0 COL VRST INT INT_N  piaq_array_column quads=72

* ----------------------------------------------------------------------------
* Read slot
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(sel) v(crst)
tran 0.1n 2010n 1240n 0.2n
wrdata settle.txt v(out) v(sel) v(crst)
.endc

.end
