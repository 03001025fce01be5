* ============================================================================
* ip/piaq_bias.sp    Switched mirror bias tree with park level
* ============================================================================

.subckt piaq_bias VDD VSS IBIAS VREF PD PD_N VBN VBP VPARK

* ----------------------------------------------------------------------------
* Master, never switched
* ----------------------------------------------------------------------------
* An rppd tie failed to converge at the operating point, so an NMOS ties them.
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ gm/ID 12 at 1 uA; bench current keeps it alive
XMT0 IBIAS VDD VBN VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ always-on tie, keeps pin and line apart

* ----------------------------------------------------------------------------
* VBP leg, cut in power-down
* ----------------------------------------------------------------------------
* The line is held on its capacitance in power-down, not let rise to VDD, so
* the column's current sources stop at once and wake from their bias.
XMN1 vbpd VBN nvbp VSS sg13_hv_nmos w=12.5u l=2u ng=1 ad=4.25p as=4.25p pd=25.7u ps=25.7u   $ 5 uA, master x5
XMS1 nvbp PD_N VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u    $ power-down switch, 2 mV drop at 5 uA
XMP1 vbpd vbpd VDD VDD sg13_hv_pmos w=15u l=2u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u      $ gm/ID 8: VSG 0.2 V above a weak cascode
XMH1 vbpd PD VBP VDD sg13_hv_pmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ holds the line through power-down
XMD1 VDD VBP VDD VDD sg13_hv_pmos w=10u l=20u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 0.5 pF against the bus kick; more slows recovery

* ----------------------------------------------------------------------------
* Park level, never switched
* ----------------------------------------------------------------------------
* The pass device feeds the replica on VPARK. The replica runs at the density
* of the injection device at 5.5 times the 120 nA high-gain full scale
* (660 nA), above the gate of a 480 nA low-gain pixel.
XMK0   prest  VBN    nk1    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u $ stack of 7 is W/L 1/280: 2.9 nA
XMK1   nk1    VBN    nk2    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMK2   nk2    VBN    nk3    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMK3   nk3    VBN    nk4    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMK4   nk4    VBN    nk5    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMK5   nk5    VBN    nk6    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMK6   nk6    VBN    VSS    VSS  sg13_hv_nmos w=0.5u l=20u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMUD   pbias  pbias  VDD    VDD  sg13_hv_pmos w=1.3u l=1.2u ng=1 ad=0.44p  as=0.44p  pd=3.28u ps=3.28u $ third of the pass device, same length
XMUE   prest  prest  pbias  VDD  sg13_hv_pmos w=1.3u l=1.2u ng=1 ad=0.44p  as=0.44p  pd=3.28u ps=3.28u $ restore gate one copy lower
XMU    VPARK  pgate  VDD    VDD  sg13_hv_pmos w=4u   l=1.2u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u $ W/L 3.3 lifts the dark column; 4.8 um2 halves the ratio spread

* The replica's W/L of 0.3/120 sets VPARK at the density of the injection
* device at about 680 nA for the pass device's 8 to 9 nA.
* One long device, not a stack: the inner node of a stack has almost no
* capacitance, and at the wake edge the partitioned gate charge lifted it to
* 6.5 V at slow_cold.
XMR    VPARK  VPARK  VREF   VSS  sg13_hv_nmos w=0.3u l=120u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ W/L 0.3/120

* While awake the pass gate is tied to the gate of its copy. In sleep it
* rests on the capacitor to VPARK, so the pass device works as a diode from
* VDD back to its awake operating point. The column's dark gates pull VPARK
* down at sleep entry, the pass gate follows and the pass device lifts the
* whole line back to the level it left. A nA amplifier on this gate would
* add a second pole to a line whose own pole sits at a few hundred hertz in
* sleep, so none is used.
*
* Left floating, the gate sank by 0.1 to 0.3 V over a 33 ms sleep at
* fast_hot, and VPARK climbed to VDD with 180 to 260 nA through the replica.
* The restore device, whose gate sits one copy's drop below the copy, pulls
* the gate back to the copy's level with 140 to 150 pA at most. That moves
* the gate by 3 mV in the 10 us of a lift and holds it through any sleep.
XMW    pbias  PD     pgate  VDD  sg13_hv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, 2 mV of charge on the gate
XMWR   pgate  prest  pbias  VDD  sg13_hv_pmos w=0.3u l=6u   ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1/22 of its copy: 150 pA at most
XCU1   pgate  VPARK  cap_cmim w=12.86u l=12.86u                                                       $ 0.5 pF in all, gate follows VPARK to 95 %
XCU2   pgate  VPARK  cap_cmim w=12.86u l=12.86u

.ends piaq_bias
