* ============================================================================
* ip/piaq_channel.sp    Quad, column amplifier, buffer and bias tree
* ============================================================================

* COL, VBN and VPARK are the nets the other quads of the column share.
.subckt piaq_channel VDD VSS IBIAS VREF VRST VCM DET1 DET2 DET3 DET4 PD PD_N
+ RST_N INT INT_N SEL1 SEL2 SEL3 SEL4 GN GN_N CRST OUT COL VBN VPARK

Xquad  VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N SEL1 SEL2 SEL3 SEL4
+      GN GN_N VBN VPARK PD PD_N piaq_quad
Xcsa   VDD VSS COL CSAOUT VCM CRST GN GN_N VBN VBP PD PD_N piaq_csa
Xbuf   VDD VSS CSAOUT OUT VBP PD PD_N piaq_colbuf
Xbias  VDD VSS IBIAS VREF PD PD_N VBN VBP VPARK piaq_bias
Xdec   VRST VSS piaq_refcap

.ends piaq_channel
