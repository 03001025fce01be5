* ============================================================================
* benches/inc/array.sp    Array around one channel
* ============================================================================

* Column bus: 71 other quads of 4 select-switch junctions each, plus
* 4.3 mm of bus wire at about 0.2 fF/um.
* Output bus: the column multiplexer and its wire.
* VBN: the tail and bias gates of the other 71 quads plus the column wire.
* VPARK: 284 park-switch junctions plus the column wire.
.subckt piaq_array VDD VSS COL OUTBUS VBN VPARK PD PD_N VREF
Ccol    COL     VSS  1.2p
Cout    OUTBUS  VSS  2p
Cvbn    VBN     VSS  2.5p
Cvpark  VPARK   VSS  0.8p
.ends piaq_array
