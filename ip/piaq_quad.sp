* ============================================================================
* ip/piaq_quad.sp    Shared amplifier and four injection paths
* ============================================================================

.include piaq_amp5.sp
.include piaq_pixel.sp

.subckt piaq_quad VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N

XAMP   VDD VSS VREF DET1 DET2 DET3 DET4 GATE1 GATE2 GATE3 GATE4 VBN VPARK PD PD_N
+ piaq_amp5

XPIX1  VDD VSS DET1 GATE1 VRST COL RST_N INT INT_N SEL1 GN GN_N piaq_pixel
XPIX2  VDD VSS DET2 GATE2 VRST COL RST_N INT INT_N SEL2 GN GN_N piaq_pixel
XPIX3  VDD VSS DET3 GATE3 VRST COL RST_N INT INT_N SEL3 GN GN_N piaq_pixel
XPIX4  VDD VSS DET4 GATE4 VRST COL RST_N INT INT_N SEL4 GN GN_N piaq_pixel

.ends piaq_quad
