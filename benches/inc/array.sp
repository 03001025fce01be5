* ============================================================================
* benches/inc/array.sp    Array around one channel
* ============================================================================

.subckt piaq_array VDD VSS COL OUTBUS VBN VPARK PD PD_N VREF
+ share=1 vdark=0.5 ibright=100n

* share is the fraction of the other quads' pixels that are dark (0, 0.5 or
* 1). A dark gate sits at vdark, cut off by its offset, and a bright gate at
* the level of a replica injection device carrying ibright.
.param dark_a = {share > 0.25 ? 1 : 0}
.param dark_b = {share > 0.75 ? 1 : 0}

* ----------------------------------------------------------------------------
* Output bus
* ----------------------------------------------------------------------------
* The column multiplexer and its wire. COL's load is piaq_array_column.
Cout    OUTBUS  VSS  2p

* ----------------------------------------------------------------------------
* Supply and detector level of the other quads
* ----------------------------------------------------------------------------
* Copies, so that a bench's VDD source reads the channel alone and VREF
* carries only the gates of the common branches.
Esupply    supply    VSS  VDD   VSS  1
Edetector  detector  VSS  VREF  VSS  1

* ----------------------------------------------------------------------------
* VBN: tails, tail switches and input devices of 71 quads
* ----------------------------------------------------------------------------
* Each lumped device is the quad's own device 71 or 284 times wider.
XMT    foot    VBN       VSS    VSS  sg13_hv_nmos w=710u  l=2u   ng=1 ad=241p  as=241p  pd=1440u ps=1440u $ 71 tails of 10u
XMTS   tail    PD_N      foot   VSS  sg13_hv_nmos w=710u  l=0.6u ng=1 ad=241p  as=241p  pd=1468u ps=1468u $ 71 tail switches of 10u
XMI    supply  VREF      tail   VSS  sg13_hv_nmos w=2840u l=5u   ng=1 ad=966p  as=966p  pd=5700u ps=5700u $ 71 common branches of four 10u units
XMIP   supply  detector  tail   VSS  sg13_hv_nmos w=2840u l=5u   ng=1 ad=966p  as=966p  pd=5700u ps=5700u $ 284 pixel-branch inputs of 10u
XMBS   bfoot   VBN       VSS    VSS  sg13_hv_nmos w=28.4u l=2u   ng=1 ad=9.66p as=9.66p pd=62.2u ps=62.2u $ 71 cascode-bias legs of 0.4u
XMBSS  supply  PD_N      bfoot  VSS  sg13_hv_nmos w=71u   l=0.6u ng=1 ad=24.1p as=24.1p pd=190u  ps=190u  $ their switches of 1u
Cvbn   VBN     VSS       0.86p

* ----------------------------------------------------------------------------
* VPARK: 284 injection gates behind their park switches
* ----------------------------------------------------------------------------
* Two halves of 142 gates, each dark or bright as the share sets. Each gate
* carries its injection device with the drain settled to the source, its MOS
* compensation capacitor, the drains of its amplifier branch, its load
* switch, whose gate is on PD, and 8 fF of wire. The line adds 4.3 mm of wire.
XMKA   gate_a  PD_N      VPARK     supply  sg13_hv_pmos w=85.2u l=0.6u ng=1 ad=29p   as=29p   pd=267u  ps=267u  $ 142 park switches of 0.6u
XMKB   gate_b  PD_N      VPARK     supply  sg13_hv_pmos w=85.2u l=0.6u ng=1 ad=29p   as=29p   pd=267u  ps=267u
XMJA   detector gate_a   detector  VSS     sg13_hv_nmos w=284u  l=10u  ng=1 ad=96.6p as=96.6p pd=664u  ps=664u  $ 142 injection devices of 2u
XMJB   detector gate_b   detector  VSS     sg13_hv_nmos w=284u  l=10u  ng=1 ad=96.6p as=96.6p pd=664u  ps=664u
XMCA   VSS     gate_a    VSS       VSS     sg13_hv_nmos w=1136u l=8u   ng=1 ad=386p  as=386p  pd=2369u ps=2369u $ 142 compensation capacitors of 8u
XMCB   VSS     gate_b    VSS       VSS     sg13_hv_nmos w=1136u l=8u   ng=1 ad=386p  as=386p  pd=2369u ps=2369u
XMQA   gate_a  VSS       VSS       VSS     sg13_hv_nmos w=568u  l=1u   ng=1 ad=193p  as=0     pd=1232u ps=0     $ 142 cascode drains, off
XMQB   gate_b  VSS       VSS       VSS     sg13_hv_nmos w=568u  l=1u   ng=1 ad=193p  as=0     pd=1232u ps=0
XMUA   gate_a  PD        gate_a    supply  sg13_hv_pmos w=85.2u l=1u   ng=1 ad=29p   as=0     pd=267u  ps=0     $ 142 load switches of 0.6u on PD
XMUB   gate_b  PD        gate_b    supply  sg13_hv_pmos w=85.2u l=1u   ng=1 ad=29p   as=0     pd=267u  ps=0
Cwa    gate_a  VSS       1.14p
Cwb    gate_b  VSS       1.14p
Cvpark VPARK   VSS       0.86p

* The 71 mirror-gate holds, whose channels sit within a diode drop of VDD,
* and the 4.3 mm of the PD and PD_N lines.
XMHA   supply  PD        supply    supply  sg13_hv_pmos w=21.3u l=5u   ng=1 ad=7.24p as=7.24p pd=43.3u  ps=43.3u
Cpd    PD      VSS       0.86p
Cpd_n  PD_N    VSS       0.86p

* ----------------------------------------------------------------------------
* Stand-in for the other quads' amplifiers
* ----------------------------------------------------------------------------
* Each half is held at its level while awake and let go in sleep. The
* 4 kOhm slows the stand-in to the slew of the quads' own outputs.
Ibright  supply        bright        {ibright}
XMR      bright        bright        detector  VSS  sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ injection replica
Ea       level_a       dark_a_level  bright    VSS  {1 - dark_a}
Va       dark_a_level  VSS           {dark_a * vdark}
Eb       level_b       dark_b_level  bright    VSS  {1 - dark_b}
Vb       dark_b_level  VSS           {dark_b * vdark}
Ra       level_a       drive_a       4k
Rb       level_b       drive_b       4k
XMSNA    drive_a       PD_N          gate_a    VSS     sg13_hv_nmos w=20u l=0.6u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u $ stand-in switch
XMSPA    drive_a       PD            gate_a    supply  sg13_hv_pmos w=20u l=0.6u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
XMSNB    drive_b       PD_N          gate_b    VSS     sg13_hv_nmos w=20u l=0.6u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
XMSPB    drive_b       PD            gate_b    supply  sg13_hv_pmos w=20u l=0.6u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u

.ends piaq_array

* ----------------------------------------------------------------------------
* Switches of the other quads on the pixel control lines
* ----------------------------------------------------------------------------
* Each lumped device is the column's 284 other pixel switches of one kind,
* between lumped integration and gain nodes that carry 284 times the pixel's
* 0.25 pF and 0.75 pF. VRST and each control line add 4.3 mm of wire.
.subckt piaq_array_controls VDD VSS VRST RST_N INT INT_N GN GN_N

Esupply  supply  VSS  VDD  VSS  1

XMRST  drain     RST_N  VRST      supply  sg13_hv_pmos w=284u l=0.6u ng=1 ad=96.6p as=96.6p pd=569u ps=569u $ reset switches of 1u
XMIN   drain     INT    storage   VSS     sg13_hv_nmos w=170u l=0.6u ng=1 ad=57.9p as=57.9p pd=341u ps=341u $ integrate switches of 0.6u
XMIP   drain     INT_N  storage   supply  sg13_hv_pmos w=170u l=0.6u ng=1 ad=57.9p as=57.9p pd=341u ps=341u
XMGN   storage   GN_N   gain      VSS     sg13_hv_nmos w=170u l=0.6u ng=1 ad=57.9p as=57.9p pd=341u ps=341u $ gain switches of 0.6u
XMGP   storage   GN     gain      supply  sg13_hv_pmos w=170u l=0.6u ng=1 ad=57.9p as=57.9p pd=341u ps=341u
XMGR   gain      GN_N   VRST      supply  sg13_hv_pmos w=170u l=0.6u ng=1 ad=57.9p as=57.9p pd=341u ps=341u $ gain-capacitor holds
Cstore  storage  VSS  71p
Cgain   gain     VSS  213p

* Dark pixels end every frame on VRST. The stand-in starts their nodes there,
* since the bench's operating point leaves them where the transient start
* does, and holds them through sleep.
Ehold   level    VSS      VRST  VSS  1
Rstore  level    storage  100k
Rgain   level    gain     33k

Cvrst   VRST   VSS  0.86p
Crst_n  RST_N  VSS  0.86p
Cint    INT    VSS  0.86p
Cint_n  INT_N  VSS  0.86p
Cgn     GN     VSS  0.86p
Cgn_n   GN_N   VSS  0.86p

.ends piaq_array_controls

* ----------------------------------------------------------------------------
* COL: the other quads of the column, as drawn
* ----------------------------------------------------------------------------
* Each quad's share is its own extraction (capacitance only): 31.4 fF of
* wiring on COL, of which 3.99 fF to VRST, 1.20 fF to INT, 0.05 fF to
* INT_N and 0.76 fF to VDD. The other 25.4 fF go to VSS, the quad's
* internal nodes and the lines that hold still through the reads (PD_N, GN,
* GN_N, RST_N, the other quads' SEL). Its 8 select devices of 2u/0.6u, gate
* on the quad's SEL at VSS, add their junctions and overlaps as kit devices.
* The line resistance is that of the quad's two 0.2 um Metal4 lines of
* 60 um in parallel at 88 mOhm/sq, 13.2 Ohm a quad. The bus is four
* sections of a quarter of the quads each, with the channel's own quad and
* the column amplifier at the near end. Dark pixels' storage nodes, the
* select devices' far sides, sit at VRST.
.subckt piaq_array_column VDD VSS COL VRST INT INT_N quads=71
Edark  dark  VSS  VRST  VSS  1
X1  VDD VSS COL c1  VRST INT INT_N dark  piaq_array_column_section nq={quads/4}
X2  VDD VSS c1  c2  VRST INT INT_N dark  piaq_array_column_section nq={quads/4}
X3  VDD VSS c2  c3  VRST INT INT_N dark  piaq_array_column_section nq={quads/4}
X4  VDD VSS c3  c4  VRST INT INT_N dark  piaq_array_column_section nq={quads/4}
.ends piaq_array_column

* One section of nq quads: their share of the line, then their loads.
.subckt piaq_array_column_section VDD VSS NEAR FAR VRST INT INT_N DARK nq=1
R    NEAR  FAR    {nq*13.2}
XS   FAR   VSS    DARK  VSS  sg13_hv_nmos w={nq*16u} l=0.6u ng=1 ad={nq*5.44p} as={nq*5.44p} pd={nq*37.44u} ps={nq*37.44u} $ 8 select devices of 2u a quad
Cr   FAR   VRST   {nq*3.99f}
Ci   FAR   INT    {nq*1.20f}
Cn   FAR   INT_N  {nq*0.05f}
Cd   FAR   VDD    {nq*0.76f}
Cg   FAR   VSS    {nq*25.4f}
.ends piaq_array_column_section
