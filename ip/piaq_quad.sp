* ============================================================================
* ip/piaq_quad.sp    Shared amplifier and four injection paths
* ============================================================================

.subckt piaq_quad VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N
+ SEL1 SEL2 SEL3 SEL4 GN GN_N VBN VPARK PD PD_N

XAMP   VDD VSS VREF DET1 DET2 DET3 DET4 GATE1 GATE2 GATE3 GATE4 VBN VPARK PD PD_N
+ piaq_amp5

XPIX1  VDD VSS DET1 GATE1 VRST COL RST_N INT INT_N SEL1 GN GN_N piaq_pixel
XPIX2  VDD VSS DET2 GATE2 VRST COL RST_N INT INT_N SEL2 GN GN_N piaq_pixel
XPIX3  VDD VSS DET3 GATE3 VRST COL RST_N INT INT_N SEL3 GN GN_N piaq_pixel
XPIX4  VDD VSS DET4 GATE4 VRST COL RST_N INT INT_N SEL4 GN GN_N piaq_pixel

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates for the 60 um quad at about 0.2 fF/um, until the layout is
* extracted. The detector and gate lines run from each pixel to the
* amplifier in the quad centre.
CWD1   DET1   VSS  8f
CWD2   DET2   VSS  8f
CWD3   DET3   VSS  8f
CWD4   DET4   VSS  8f
CWG1   GATE1  VSS  8f
CWG2   GATE2  VSS  8f
CWG3   GATE3  VSS  8f
CWG4   GATE4  VSS  8f
CWCOL  COL    VSS  12f

.ends piaq_quad
