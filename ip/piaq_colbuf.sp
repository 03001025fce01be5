* ============================================================================
* ip/piaq_colbuf.sp    Column buffer, PMOS source follower
* ============================================================================

* The follower sits in its own n-well with the body on OUT, so its gain
* holds over the swing. Its current source needs 0.16 V and keeps 0.48 V at
* the top of the range at slow_cold.
.subckt piaq_colbuf VDD VSS IN OUT VBP PD PD_N

XMF   D     IN    OUT   OUT  sg13_hv_pmos w=100u l=0.6u ng=10 ad=19p  as=22p   pd=104u ps=124u  $ gm/ID 15 at slow_cold
XMB   OUT   VBP   VDD   VDD  sg13_hv_pmos w=105u l=2u   ng=10 ad=20p  as=23.1p pd=109u ps=130u  $ 35 uA from VBP
XMS   D     PD_N  VSS   VSS  sg13_hv_nmos w=10u  l=0.6u ng=1  ad=3.4p as=3.4p  pd=20.7u ps=20.7u $ power-down switch

* The switch's channel charge leaves D 45 mV below VSS at sleep entry, under
* a gate at VDD. The keeper holds D on VSS through sleep.
XMK   D     PD    VSS   VSS  sg13_hv_nmos w=0.6u l=0.6u ng=1  ad=0.2p as=0.2p  pd=1.9u  ps=1.9u  $ keeper

.ends piaq_colbuf
