================
PIAQ datasheet
================

Quad-share buffered direct injection pixel cell and column channel, IHP
SG13G2, sg13_hv devices, 3.0 to 3.6 V, -40 to 85 C.

1 Description
=============

PIAQ is the pixel cell and column channel of a duty-cycled snapshot infrared
readout. Four neighbouring pixels share one five-branch feedback amplifier.
Its common branch sits on VREF, and each of its four pixel branches holds
that pixel's detector at VREF through the pixel's injection transistor, so
a 100 kOhm detector delivers its photocurrent with an injection efficiency
above 0.99. The photocurrent integrates for 2.5 us on a 0.25 pF cap_cmim
capacitor in high gain, or on 1.0 pF in low gain. A charge-sensitive column
amplifier reads the four pixels in turn through a 72-quad column bus, and a
PMOS source follower drives the 2 pF output bus. Between frames a switched
mirror bias tree powers the quad and the column down, and the injection
gates are parked on a held level so that the detectors settle within about
1 us of the wake, and within 1.4 us after one shortest sleep. Runs of many
frames at the shortest sleep exist only with a stand-in for the column's
other pixels that overstates the fall of the held level (section 3.2).
With the column's other pixels dark and cut off, dim pixels lose signal in
such frames (section 5.1). A SystemVerilog sequencer running from a 40 MHz
clock drives the frame.

Every block is a hand-written ngspice subcircuit on the kit's devices. The
quad and the column's reset-level decoupling are drawn and extracted, and
every channel bench that holds them simulates their extraction. The column
amplifier, the buffer and the bias tree are simulated on the schematic.
Section 4 gives every figure with its source and run.

1.1 Block diagram
-----------------

::

                 VREF   VRST          PD/PD_N RST_N INT/INT_N GN/GN_N SEL1..4 CRST
                   |      |                 from the sequencer, 0 to VDD
  DET1..4 ---+-----|------|----------------------------------------------+
             |  +--v------v-------------------------------------------+  |
             |  | piaq_quad                                           |  |
             +--> piaq_amp5: common branch on VREF, four pixel        |  |
                |  branches, cascoded loads, park switches to VPARK   |  |
                |      | GATE1..4                                     |  |
                |  4 x piaq_pixel: injection NMOS, 0.25 pF + 0.75 pF  |  |
                |  cap_cmim, reset, integrate, gain and select        |  |
                +-----------------------------+-----------------------+  |
                                              | COL (bus of 72 quads)    |
  VCM ---------------------------> piaq_csa: two-stage Miller OTA,       |
                                   0.246 pF / 0.984 pF feedback by GN    |
                                              | CSAOUT                   |
                                   piaq_colbuf: PMOS follower, 35 uA --> OUT (2 pF bus)
  IBIAS (1 uA) --> piaq_bias: VBN, VBP held in power-down, VPARK pull-up
  VRST ----------> piaq_refcap: 20 pF cap_cmim at the column foot

The blocks are listed below with the file that holds each.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - Shared amplifier
     - ip/piaq_amp5.sp
     - five-branch differential amplifier, NMOS inputs with cascodes,
       cascoded PMOS loads, 4.0 uA tail, park switches to VPARK
   * - Injection path
     - ip/piaq_pixel.sp
     - injection NMOS 2/10 um, 0.2 pF gate compensation, reset, integrate,
       gain-select and select switches, 0.25 pF and 0.75 pF cap_cmim
   * - Quad
     - ip/piaq_quad.sp
     - the amplifier and four injection paths
   * - Column amplifier
     - ip/piaq_csa.sp
     - two-stage Miller OTA with reset, 70 uA second stage, feedback of
       0.246 pF (high gain) or 0.984 pF (low gain)
   * - Column buffer
     - ip/piaq_colbuf.sp
     - PMOS source follower, 35 uA
   * - Bias tree
     - ip/piaq_bias.sp
     - switched mirrors for VBN and VBP, park level VPARK
   * - Reset-level decoupling
     - ip/piaq_refcap.sp
     - 20 pF of cap_cmim on VRST at the column foot
   * - Channel
     - ip/piaq_channel.sp
     - quad, column amplifier, buffer, bias tree and decoupling
   * - Sequencer
     - rtl/piaq_sequencer.sv
     - frame sequencer, 40 MHz

2 Ports and operating conditions
================================

The channel (ip/piaq_channel.sp) has the ports below. Controls swing from 0
to VDD, since the array's row drivers run from VDD, and GN high selects high
gain in both the pixel and the column amplifier.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - VDD, VSS
     - 3.0 to 3.6 V
     - supply
   * - IBIAS
     - 1 uA into the pin
     - reference current, kept flowing in power-down
   * - VREF
     - 1.2 V
     - detector bias
   * - VRST
     - 2.7 V
     - pixel reset level
   * - VCM
     - 1.6 V
     - column amplifier reference
   * - DET1 to DET4
     - VREF
     - detector inputs
   * - PD, PD_N, RST_N, INT, INT_N, SEL1 to SEL4, GN, GN_N, CRST
     - 0 to VDD
     - controls from the sequencer through the array's drivers
   * - OUT
     - 0.95 to 2.45 V awake, VDD in sleep
     - buffer output onto the 2 pF output bus
   * - COL, VBN, VPARK
     - internal
     - column bus, tail bias and park level shared with the column's other
       quads

The quad takes VPARK and no VBP. It biases its own cascodes, so no
column-long VBP line has to recover at wake, and VBP serves only the column
amplifier and buffer.

OUT's range is taken from the frame bench at the three corners in the CI
run of commit 769f9a9, from 0.5 us after the wake to the end of the frame.
OUT stays within 1.03 to 2.47 V there. The reset-level reads sit lowest,
at 1.03 V (fast_hot) to 1.26 V (slow_cold), and a signal read lies up to
1.2 V above its reset-level read, so a converter on the output bus must
take 1.0 to 2.5 V. OUT rests at VDD in sleep and falls from it in the
first 0.5 us of the wake.

The conditions below hold for every figure of section 4. In every bench
the column's other pixels draw no photocurrent through VRST, as in a dark
column. With the column lit the frame reads low and fails the frame_typical
row, 0.95 to 1.05 V at tt (section 12).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - Detector
     - current source with a 100 kOhm shunt and 1 pF
   * - Photocurrent, high gain
     - 0 to about 130 nA for 1.2 V of output at 2.5 us (9.0 mV/nA, lin
       bench at slow_cold, section 5.1)
   * - Photocurrent, low gain
     - 0 to about 520 nA for 1.2 V of output at 2.5 us (2.3 mV/nA, lin
       bench at slow_cold, section 5.1)
   * - Integration time
     - 2.5 us (a count of 100 clocks)
   * - Clock
     - 40 MHz
   * - Column
     - 72 quads on the column bus, 2 pF output bus. Each drawn quad puts
       31.4 fF of wiring on COL (its extracted netlist in the CI run of
       commit 769f9a9): 4.0 fF to VRST,
       1.2 fF to INT, 0.8 fF to VDD and 25.4 fF to VSS and the lines that
       hold still through the reads. Its eight select devices add their
       junctions, and its two Metal4 lines 13.2 Ohm. The column's other 71
       quads present 2.9 pF (an AC deck of the array include at tt, run
       by hand), about
       3 pF with the channel's own quad and the amplifier's input. Every
       bench carries that load.
   * - Control drivers
     - 0 to VDD through 1 kOhm with 2 ns edges in every bench

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, worst-case
resistors and capacitors) and fast_hot (ff, 3.6 V, 85 C, best-case resistors
and capacitors).

3 Operation
===========

3.1 Frame
---------

The sequencer's state times are counts of its 40 MHz clock. The table gives
each state's duration and the controls that are active in it. PD_N, INT_N
and GN_N are the complements of PD, INT and GN, except that PD_N falls one
clock after PD rises at each entry into sleep, so that the park level's pass
gate is released before the park switches close.

.. list-table::
   :header-rows: 1

   * - State
     - Duration
     - Active controls
   * - Park
     - 10 us, once after reset
     - RST_N
   * - Sleep
     - at least 10 us, then until start
     - PD
   * - Wake
     - 3 us, 10 us in the first frame after reset
     - RST_N
   * - Reset
     - 0.5 us
     - RST_N, INT
   * - Integrate
     - 2.5 us, set by a count
     - INT
   * - Gap
     - 25 ns
     - none
   * - Hold
     - 0.1 us
     - RST_N
   * - Read signal, each pixel
     - 300 ns
     - RST_N, CRST for 150 ns, then SEL of that pixel for 125 ns
   * - Pixel reset
     - 0.5 us
     - RST_N, INT
   * - Read reset level, each pixel
     - 300 ns
     - RST_N, CRST for 150 ns, then SEL of that pixel for 125 ns

A start is taken only after 10 us of sleep, and a start during a frame or an
earlier part of the sleep is ignored. The 10 us gives the park level time to
lift a dark column's gates. The Park state after reset sets the pass gate of
the park level from its copy before the first sleep. A pixel's output is its
signal read minus its reset-level read, which removes the VRST to VCM
pedestal and the column amplifier's offset. The awake part of a frame with
the nominal count lasts 361 clocks (9.0 us), the sum of the states above.
CRST lasts six clocks so that the column amplifier's reset loop settles on
the 3 pF bus before each read (design failure 1.33).

The sequencer's ports are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 40 MHz clock
   * - RESET_N
     - in
     - asynchronous reset, low active
   * - START
     - in
     - frame start, synchronised, taken only in sleep after the minimum
       sleep
   * - GAIN
     - in
     - gain of the next frame, high for high gain
   * - INT_COUNT[11:0]
     - in
     - integration time in clocks, held steady while the sequencer sleeps
   * - PD, PD_N, RST_N, INT, INT_N, SEL[4:1], GN, GN_N, CRST
     - out
     - channel controls, registered

3.2 Power-down and wake-up
--------------------------

In sleep every injection gate of the column is parked on VPARK, above the
gate of the brightest pixel in either gain, so each loop slews its gate down
at wake, which is its fast direction. The bias tree holds VPARK with a
replica at the density of an injection device at about 680 nA, fed by a
PMOS pass device. While the channel is awake the pass gate is tied to a copy
of the pass device. In sleep it rests on 0.5 pF to VPARK, so when the
column's dark gates pull the line down at sleep entry the pass device lifts
it back to the level it left. A restore device that passes at most 150 pA
pulls the pass gate back to its copy's level, slowly enough to leave that
lift alone, so the gate and the sleep current hold through any sleep that
the sequencer allows. The tail switches of the quad sit above their
tail devices, whose gate charge then stays in place through sleep. Both
pixel switches are open in sleep, so a parked gate cannot draw current from
VRST. The column buffer's drain is held on VSS by a keeper in sleep.

Runs of frames at the sequencer's shortest sleep, 19.1 us apart, exist
only with the array include's stand-in for the column's other 284 pixels.
While the channel is awake the stand-in drives all of their gates from an
ideal 0.5 V source through 4 kOhm, as if every one were dark, cut off and
already at the bottom of its swing, and parks them from there at each sleep
entry. The drawn quad's own gates, cut off in the same kind of run (its
detector common 3 mV above VREF, no photocurrent), end the 8.6 us awake
part of the second frame at 1.41 to 1.44 V at tt, so each sleep entry of
the stand-in takes more charge off VPARK than the column's own quads
would. In sleep the pass device lifts the line with microamps, 0.58 to
6.7 uA over the last 2 us of each sleep at tt; while awake it carries 5 to
12 nA. In the stand-in's runs VPARK sits lower at every wake, at tt 2.42 V
before the first frame, 1.72 V before the twelfth and 1.28 V before the
twentieth, the 100 nA wake-up passes 3 us from the tenth frame at
fast_hot, the thirteenth at tt and the sixteenth at slow_cold, and the tt
frame reads 0.932 V at the fifteenth and 0.875 V at the twentieth. These
figures are the stand-in's and overstate the fall of the park level: they
do not show that the wake-up row or frame_typical fails in such a run, and
no run of the project holds one with the column's own quads on VPARK.

The runs are copies of the frame bench with the start times and
photocurrents changed, run by hand and not kept as benches (extracted quad,
schematic column, column dark on VRST): at tt on commit 4bbba26, with a
zero-volt source in series with the pass device to read its current, one
run at 100 nA on all four pixels and one with the quad cut off; at
fast_hot and slow_cold on commit 47c640c, whose circuit is the same. The
tt run on 4bbba26 repeats the earlier tt figures for the wake-up and the
frame. What the stand-in's runs show for dim pixels is in section 5.1. The
wake rows of section 4 follow a single shortest sleep, and no bench runs
more of them. No run of the project holds a run of frames at sleeps
between 10.1 us and 33 ms.

4 Electrical characteristics
============================

The table gives every row of the specification and every project row with
its limit, its worst figure over the corners and mismatch samples that the
row runs, where that figure was found, the netlist or model it came from,
and the run that made it. Rows not met stand in signoff/pending with their
reasons, and stretch rows gate nothing.

.. include:: results.rst

Every bench that holds the quad simulates the drawn quad's extraction and
the extracted reset-level decoupling, with the column amplifier, buffer and
bias tree on the schematic. Every bench carries the column's other 71
quads on COL as the drawn quad's extraction gives them, and the column's
own benches (csa, settle) read one schematic pixel on that bus. The model row compares the model with the
same chain, the sequencer rows come from the RTL in Icarus and from the
routed sequencer. In the CI run of commit 769f9a9 signoff/piaq.toml ended
SIGNOFF OPEN, with only the device-stress row failing and listed in
signoff/pending, and signoff/quad.toml ended SIGNOFF PASS. The planted
faults of both configurations were all caught, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - bias_pd_polarity
     - the VBP leg's power-down switch on PD instead of PD_N
     - powerdown_current, 5452 nA at fast_hot
   * - park_hold_polarity
     - the park level's pass-gate switch on PD_N
     - wake_up, 5.24 us at fast_hot
   * - column_gain_polarity
     - GN and GN_N swapped on the column's feedback switches, which moves the model's integrated output
     - frame_typical, 0.2465 V at tt
   * - park_restore_gate
     - the park level's restore device gated from its own source, so the pass gate floats in sleep
     - powerdown_current, 260 nA at fast_hot
   * - integrate_count_plus_one
     - integration one clock long
     - sequencer_bench, 3813 failed checks
   * - detector_via (quad)
     - the Via2 of the detector risers left out
     - LVS of the drawn quad

Three benches (csa, frame and pd) reached their operating point only
through ngspice's transient fallback, which the sign-off notes. The wake,
wake_bright and wake_short benches reach theirs since the column's select
devices on COL give the bus a DC path (design failures record, 2.29).
The wake, frame and pd benches run an awake spell and a sleep before
anything is measured. The frame bench judges the frame after a real sleep,
and the pd bench takes the sleep current and the wake-up after sequenced
frames. The csa bench's margins are taken about the point that the
fallback reached, which was not checked further.

5 Typical curves
================

The curves below were drawn by the scripts named under each from the lin
and loop runs at slow_cold and the wake runs at every corner of the CI run
of commit 769f9a9, whose folders were copied to where `make plots` puts its
own runs. The frame comes from `make frame-plot` on commit 769f9a9, whose
figures match its CI run.
Every curve comes from the extracted quad with the column amplifier, buffer
and bias tree on the schematic.

5.1 Transfer and linearity
--------------------------

The output against photocurrent at a fixed 2.5 us of integration, in both
gains at slow_cold (doc/plot_transfer.py), and the distance of each point
from the endpoint line over the first 1.2 V.

The curves, and the linear range and INL of section 4, come from the lin
bench, which starts every point from a DC operating point with each
injection gate at its settled level. They hold for that start only.

Sequenced frames start from the gates that the park level leaves at wake. A
gate below its settled level leaves part of the photocurrent in the shunt
until the loop has lifted it, and the loop's drive is the bias error, at
most the photocurrent through the shunt: 1 mV at 10 nA. Dim pixels settle
last, and what they lose depends on the park level at wake, which moves
with the sleeps before the frame and with the gates of the column's other
pixels (section 3.2). In frames at the sequencer's shortest sleep with the
column's other pixels dark and cut off, dim pixels lose signal, and no
1.2 V span in high gain at slow_cold meets the INL limit of 2.4 mV. The
case stands in signoff/pending.

The project's runs of that case take the column's other pixels from the
array include's stand-in, which overstates the fall of the park level
(section 3.2) and so the loss. The table and the INL figures below are the
stand-in's. The table
gives pixel 1's output in four frames at slow_cold in high gain, with one
photocurrent on all four pixels and 10.1 us of sleep before each frame
after the first. The first frame follows the 10 us wake after reset, the
others the 3 us wake. The runs are copies of the frame bench on commit
47c640c with only the start times and photocurrents changed, run by hand
and not kept as benches (extracted quad, schematic column, the stand-in for
the column's other pixels).

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - Frame 1, mV
     - Frame 2, mV
     - Frame 3, mV
     - Frame 4, mV
   * - 10 nA
     - 86.0
     - 29.6
     - 11.2
     - 0.2
   * - 25 nA
     - 221.9
     - 212.2
     - 204.3
     - 191.4
   * - 50 nA
     - 447.9
     - 446.1
     - 446.0
     - 445.8
   * - 100 nA
     - 899.8
     - 898.1
     - 898.1
     - 898.1

Frame 2 of the same stand-in runs at nine photocurrents from 10 to 160 nA
gives an endpoint INL over 1.2 V of 38 to 40 mV from 10 nA and 5.4 to
6.9 mV from 25 nA over the four pixels, and from 50 nA the output spans
only 0.99 V up to 160 nA, the top of that sweep. They hold no 1.2 V span in
high gain that meets 2.4 mV. At tt their four frames give 97.5, 103.7,
101.7 and 96.3 mV at 10 nA, against a tenth of the 100 nA output, 98.6 mV,
so the error also changes sign from frame to frame. No run of the project
holds this case with the column's own quads in place of the stand-in, or
measures the transfer after longer sleeps.

.. image:: plots/transfer.png

.. image:: plots/inl.png

5.2 Wake-up
-----------

Detector bias of the four pixels after PD is released at 100 nA, following
one frame and a 1 ms sleep with the column's other pixels dark
(doc/plot_wake.py). The lower panel shows the distance from the final value
with the 1 mV band.

.. image:: plots/wake.png

5.3 Injection loop
------------------

Loop gain and phase at 10 and 100 nA at slow_cold, for one gate line and
for all four driven together (doc/plot_loop.py).

.. image:: plots/loop.png

5.4 Frame
---------

One sequenced frame at tt after a sleep of 104 us, with the pixels at 100,
90, 80 and 70 nA (doc/plot_frame.py, `make frame-plot`).

.. image:: plots/frame_tt.png

6 Injection and the model
=========================

The model (piaq/model.py) takes its parameters from block simulations at
the same corner, which the model bench (piaq/model_bench.py) runs through
the sign-off's model header and netlist: the capacitor units, the quad's
operating point and small-signal terms, the capacitances of the pixel's
nodes, a dark pixel, the injection noise, the column amplifier's charge
transfer and the buffer's DC transfer. It then runs the transistor chain
(extracted quad, column amplifier, buffer, bias tree and the array loads,
driven with the sequencer's edges) at 100 nA in high gain, and compares
the two integrated outputs. Nothing in the model is fitted.

6.1 Injection efficiency
------------------------

The buffered direct injection equation gives the efficiency from the
amplifier gain A, the injection transconductance gm and the detector's
100 kOhm shunt Rd.

.. math::

   \eta_{loop} = \frac{A\, g_m R_d}{1 + A\, g_m R_d}

With A near 45,000 and gm near 1.4 uS at tt it gives 0.9998, while the inj
bench measures 0.992 on the extracted quad (model bench and inj bench in
the CI run of commit 769f9a9). The equation holds only while the drain stands still.
During integration the drain falls about 1 V, and the loop must move the
injection gate with it. The gate line (C_gt, 0.35 pF with its compensation)
must rise by gds/gm of the drain's fall, and the drain pulls the line down
through about 0.94 fF of gate-drain overlap and wiring (C_gd). The
amplifier delivers that charge only through an error at its input, which
is the detector node, so the shunt and the detector capacitance supply a
current C_leak dV_D/dt in place of the injection device.

.. math::

   C_{leak} = \frac{C_{gd} + C_{gt}\, g_{ds}/g_m}{g_{m,amp} R_d}

Here gm,amp is the amplifier's transconductance into the gate line, about
8.1 uS, so gm,amp Rd is below 1. At tt C_leak is 1.55 fF at the start of the
window and 2.0 fF at its end, against 0.268 pF on the integration node, so
about 0.75 % of the charge is lost where the loop equation loses 0.02 %. A
separate small-signal run that moves the drain and reads the detector
current gives C_leak within 3 % of the equation. The table compares the
equation, the model and the inj bench on the extracted quad.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop equation
     - Model
     - inj bench (four pixels)
   * - tt
     - 0.99984
     - 0.99251
     - 0.99244 to 0.99256
   * - slow_cold
     - 0.99984
     - 0.99383
     - 0.99360 to 0.99368
   * - fast_hot
     - 0.99984
     - 0.99006
     - 0.99084 to 0.99092

The model's figures are those of the model bench and the inj bench's
those of the CI run of commit 769f9a9, on the extracted quad. At fast_hot the model loses about
9 % more charge than the bench measures.

6.2 Charge left on the drain and the chain
------------------------------------------

At hold the integrate switch opens and the drain returns to VRST, lifting
the integration node through their coupling, so the column reads the
node's capacitance less that coupling. About 2.5 % of the charge stays
behind at tt (model bench, extracted quad). The column amplifier moves the node's charge onto its 0.246 pF
feedback unit (four units in low gain), and the buffer follows with a gain
near 0.999. The column's and buffer's transfers are taken at the frame's two
reads, so the model holds no nonlinearity between them; the lin bench
measures the INL.

6.3 Agreement
-------------

The model's integrated output at 100 nA in high gain is compared with the
transistor chain at every corner below. Low gain (400 nA) is printed beside
it and has no row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - Low gain, model against transistors
   * - tt
     - 0.98521 V
     - 0.98345 V
     - 0.179 %
     - 1.0111 against 1.0074 V, 0.36 %
   * - slow_cold
     - 0.89896 V
     - 0.89726 V
     - 0.190 %
     - 0.9206 against 0.9162 V, 0.47 %
   * - fast_hot
     - 1.09043 V
     - 1.08834 V
     - 0.192 %
     - 1.1217 against 1.1182 V, 0.31 %

The figures are from the model bench in the CI run of commit 769f9a9. The amplifier gain A
was 40,700 to 47,200, gm 1.28 to 1.51 uS and the charge left on the drain
2.2 to 3.0 % over the corners. The model reads 0.1 to 0.2 % above the
chain because the column's bus couples 4 fF a quad to VRST, which is still
recovering from the end of integration through the signal read; the model
has no such term (design failure 1.33).

6.4 Noise
---------

The model adds kT/C of the integration and feedback capacitors to the
injection current's noise from .noise, weighted by the integration window.
It is an estimate for the reasons given in section 12. The model gives
2.74 mV at tt, 2.21 mV at slow_cold and 3.32 mV at fast_hot, and the noise
bench 2.82, 2.49 and 3.10 mV, of which kT/C is 0.26, 0.23 and 0.28 mV and
the column 0.06 mV (the CI run of commit 769f9a9). The amplifier's noise across the detector
dominates, so the stretch row of 300 uV is out of reach (section 13).

7 Fixed pattern and the dead zone
=================================

A detector bias error e (DET less VREF) draws e/Rd through the shunt, 10 nA
for each millivolt, which is about 0.1 V of output in high gain. The spread
of the bias is therefore the main fixed pattern of the array before any
trim, and it has a dead zone at low light: a pixel whose bias sits below
VREF by more than its photocurrent times 100 kOhm would need negative
injection, so it carries no current and reads dark. At 10 nA that is any
bias more than 1 mV below VREF.

The sub-array record (doc/subarray.rst, written by piaq/subarray.py through
`make subarray`) draws the 6912 quads of a 192 by 144 sub-array from the 30
mismatch samples of the offset bench at tt, keeping the quad's common part
(the mean of its four biases) apart from the pixel parts, and applies the
model to each pixel. The table compares it with the transistor samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sub-array (model)
     - 30 samples (extracted)
   * - Bias sigma
     - 1.17 mV
     - 1.15 mV over 120 pixels, 1.10 mV for pixel 1
   * - Output at 100 nA, sigma
     - 116 mV, 11.6 % of the mean
     - not run
   * - Node swing at 100 nA, sigma
     - 108 mV
     - 106 mV
   * - Share cut off at 10 nA
     - 0.209
     - 0.233 (28 of 120)
   * - Share past 1.2 V of node swing at 100 nA
     - 0.0065
     - 0 of 120
   * - Share past 1.2 V of output at 100 nA
     - 0.037
     - not run

The model reads each transistor sample's own bias and predicts its node
swing within 0.71 mV rms, and the same 28 pixels cut off. The samples'
spread splits into a pixel part of 1.04 mV and a common part of 0.52 mV, so
most of it is the pixels' own. The record was written on commit 170e4a1.
The park level's restore device added two devices to the bias tree, which
moved the fixed-seed draws of every later device with no change to the
quad, so the CI run of commit ad30404 drew new samples: a bias sigma of
1.31 mV for pixel 1 and 34 of 120 pixels cut off at 10 nA. The record has
not been rewritten from that draw.

Returning the detector common a few millivolts below VREF makes every pixel
inject that offset over 100 kOhm as well as its photocurrent, so fewer
pixels are cut off, at the cost of a pedestal of about 99 mV for each
millivolt and of range at full scale. The model gives the trade below.

.. list-table::
   :header-rows: 1

   * - Common below VREF
     - Cut off at 10 nA
     - Output past 1.2 V at 100 nA
     - Pedestal
   * - 0 mV
     - 0.209
     - 0.037
     - 0
   * - 1 mV
     - 0.047
     - 0.18
     - 99 mV
   * - 2 mV
     - 0.005
     - 0.47
     - 199 mV
   * - 3 mV
     - 0.0005
     - 0.78
     - 298 mV
   * - 5 mV
     - 0
     - 0.99
     - 497 mV

A return of 1 mV below VREF removes almost four fifths of the dead pixels for a
pedestal of 0.1 V, which a user may take back from the range by a shorter
integration. Beyond 2 mV the pedestal costs more range than the dead zone. The
histogram shows the biases of the sub-array (model) and of the samples
(extracted), with the level below which a pixel is cut off at 10 nA.

.. image:: plots/subarray_offsets.png

8 Power
=======

The pixel stage draws its active power only while the channel is awake,
for 361 clocks (9.0 us) of a frame with the nominal count, and sleeps on its
power-down current for the rest of the frame. The average pixel-stage power
at a frame rate f is therefore

.. math::

   P_{pixel} = \frac{1}{4}\left[P_{quad}\, t_{awake} f + V_{DD} I_{pd} (1 - t_{awake} f)\right]

The power-down current I_pd of the pd bench covers the quad, the column
amplifier, the buffer and the bias tree, so the sleep term is an upper
bound for the pixel stage. The table gives the result at 30 and 60 frames
a second, from the quad power (tt) and the power-down current of the pd
bench at tt and fast_hot (the later of its two 33 ms sleeps) in the CI run
of commit 769f9a9, beside the published cell's pixel
stage of 1 mW for 128 by 128 pixels, 61 nW a pixel, which ran continuously
(Low Power Design Orienting 384x288 Snapshot Infrared Readout Integrated
Circuits, section 5).

.. list-table::
   :header-rows: 1

   * - Case
     - Active quad power
     - Power-down current
     - Pixel stage, average
   * - tt, 3.3 V, 30 frames a second
     - 13.7 uW
     - 11.8 nA
     - 10.6 nW a pixel
   * - tt, 3.3 V, 60 frames a second
     - 13.7 uW
     - 11.8 nA
     - 11.6 nW a pixel
   * - fast_hot current at 3.6 V, tt active power, 30 frames a second
     - 13.7 uW
     - 15.1 nA
     - 14.6 nW a pixel
   * - published cell, 5 V, running continuously
     - 1 mW for 16384 pixels
     - none
     - 61 nW a pixel

The sleep current carries most of the average, so the duty cycle, not the
active power, sets the pixel stage's share.

The channel draws 122 to 126 uA in the held wake state (pd bench,
schematic column, the CI run of commit 769f9a9). Most of it is the column
amplifier and buffer, which serve a column of 72 quads and are not part of
the pixel stage.

9 Layout
========

The quad is drawn by layout/piaq_quad.py, which makes IHP's PCells (nmosHV,
pmosHV, cmim, ptap1 and ntap1) one at a time in KLayout and places and wires
them with gdstk. `make layout` writes build/layout/piaq_quad.gds, which is
never committed, and the picture below. The quad measures 60 by 60 um, two
pixels of 30 um each way.

.. image:: plots/quad_layout.png

The amplifier fills the middle band between the two pixel bands. Its eight
NMOS input units, four for the shared branch and one for each pixel, sit in
two rows of six with a dummy at each end, and the eight PMOS mirror units
repeat that pattern above them under the NWell. In both arrays the shared
branch's four units take the corners of the inner block, so their centroid
is the centre of the array, and each pixel's unit sits next to the centre,
point-symmetric to another pixel's (1 with 4, 2 with 3). Sixteen 12.86 um
cmim units cover the quad above the transistors, one integration unit and
three gain units for each pixel. In each pixel band the lines run on Metal4
along the quad edge, VSS, VDD and VRST on a 0.6 um pitch, and COL 1.8 um
beyond VRST, so that the column's virtual ground couples 4 fF a quad to
VRST; on the Metal3 column at the right edge VSS runs between COL and
VRST.

The figures of `signoff run signoff/quad.toml` on the drawn quad are given
below, from the CI run of commit 769f9a9.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - DRC, KLayout deck of the kit
     - no violation in the quad or the decoupling
   * - LVS, Magic and netgen
     - quad: 86 devices and 22 ports match; decoupling: 4 devices and 2 ports match
   * - Area
     - quad 3600 um2, decoupling 14400 um2
   * - Injection efficiency, 100 nA, high gain, extracted
     - 0.99244 to 0.99256 at tt, 0.99360 to 0.99368 at slow_cold, 0.99084 to 0.99092 at fast_hot
   * - Wiring capacitance of the quad
     - 671 fF in all, 10.7 to 10.8 fF on each integration node, 15.1 to 15.6 fF on each gain node, 18.8 to 26.4 fF on the gate lines, 11.6 to 17.6 fF on the detector inputs, 31.4 fF on COL
   * - Planted fault, the Via2 of the detector risers left out
     - caught by LVS

The wiring on the integration node is 4.3 % of the 0.25 pF integration
unit. It lowers the pixel's swing by as much, but the column amplifier reads
the node's charge, so the frame output does not follow it.

The reset-level decoupling at the column foot (layout/piaq_refcap.py) is
four 5 pF cmim units stacked in one column's width, 60 by 240 um, with the
bottom plates on one Metal5 sheet at VSS and the top plates joined on
TopMetal1 at VRST. It is checked and extracted beside the quad in the same
configuration, and the channel's benches simulate its extraction. The
column amplifier, the buffer and the bias tree are not drawn.

10 Sequencer
============

The sequencer is checked by a self-checking Icarus testbench
(verif/piaq_sequencer_tb.sv) against a reference model of the sequence
written as a procedural walk through the frame (verif/piaq_sequencer_ref.sv),
with independent checks of every state's duration, the one-clock gap, the
sleep outputs, the edge order at sleep entry, the minimum sleep and the
first wake. It runs 16 frames from a fixed seed with counts of 0, 1, 2, 100,
4095 and random values and starts in every state. A reset test
(verif/piaq_sequencer_reset_tb.sv) holds every input unknown through reset
and counts unknown outputs afterwards. The kit's stock OpenROAD flow takes
the sequencer to a routed layout at the slow and fast library corners with a
5 % derate (piaq/flow_bench.py, flow/). The figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Row
   * - Failed checks, 16 frames, 142,205 checks
     - 0
     - sequencer_bench
   * - Unknown outputs after reset, 25 resets
     - 0
     - sequencer_reset
   * - Setup slack, slow and fast library corners, 5 % derate
     - 18.48 ns and 19.30 ns at 40 MHz
     - sequencer_setup
   * - Hold slack, slow and fast library corners, 5 % derate
     - 0.295 ns and 0.090 ns
     - sequencer_hold
   * - Routing violations
     - 0
     - sequencer_routing
   * - Planted fault, integration one clock long
     - 3813 failed checks
     - caught by sequencer_bench

The figures are from the CI run of commit 769f9a9, whose sequencer gives
CRST six clocks of each 12-clock read slot. The worst setup path is the recovery check
of the asynchronous reset.

11 Changes from the published cell
==================================

The cell follows the quad-share buffered direct injection pixel of the
published 384 by 288 readout (Low Power Design Orienting 384x288 Snapshot
Infrared Readout Integrated Circuits, section 3), which ran from 5 V in a
0.5 um process. The changes are listed below with their reasons.

.. list-table::
   :header-rows: 1

   * - Item
     - Published cell
     - PIAQ
     - Reason
   * - Supply
     - 5 V
     - 3.0 to 3.6 V
     - The sg13_hv devices are 3.3 V devices, and no device may see more
       than VDD across any two terminals.
   * - Swing
     - 2.6 V
     - 1.2 V linear range in both gains
     - At 3.0 V the integration node falls from VRST (2.7 V) and the
       injection device must stay saturated above its source at VREF
       (1.2 V), which leaves about 1.3 V.
   * - Integration capacitors
     - storage of 2.45 pC
     - cap_cmim of 0.25 pF and 0.75 pF above the transistors
     - 100 nA for 2.5 us gives 1.0 V on 0.25 pF. The MIM capacitors are
       linear and sit above the amplifier, so they take no transistor area.
   * - Amplifier
     - simple differential pair, gain above 100
     - cascoded inputs and loads, 92.2 dB or more (amp row, extracted
       quad)
     - The injection drain falls by 1 V during the window, and the gate line
       must follow it without input error.
   * - Power-down
     - none; the pixel stage runs continuously
     - tail and bias switches, held bias lines, both pixel switches open in
       sleep
     - The imager powers the array down between frames.
   * - Park level
     - none
     - gates parked on VPARK in sleep, released into the fast direction
     - Wake-up within 3 us at every corner, after dark frames and long
       sleeps.
   * - Sequencer
     - on-chip timing
     - synthesisable SystemVerilog at 40 MHz with a minimum sleep and a
       long first wake
     - The park level needs time to lift a dark column, and its pass gate
       must be set once after reset.

12 Estimates and what is not simulated
======================================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the readout noise is an estimate. The noise bench takes the
injection current noise of pixel 1 from .noise at 100 nA in the hold state,
weights it by the 2.5 us integration window, adds the column's output noise
for both reads and kT/C for the two pixel resets and the two column resets.
The detector's own shunt noise belongs to the detector and is left out.

The following are not simulated:

* the power-up ramp of the supply; every bench starts from its operating
  point or from ngspice's transient start, and the judged frame follows a
  real sleep
* the row drivers themselves, which every bench represents by 1 kOhm with
  2 ns edges, and the reference buffers of VREF, VRST and VCM, which are
  1 kOhm sources
* the other columns' loads on the lines that run along a row (SEL1 to SEL4)
  and on the global controls; each bench's 1 kOhm driver stands for the
  share of a driver that serves this column, which carries the column's
  other quads as lumped kit devices on PD, PD_N, RST_N, INT, INT_N, GN,
  GN_N, VRST, VPARK and VBN and only the quad's own switches on SEL1 to
  SEL4
* the other columns, the output multiplexer and the chip's output driver;
  the column's other 71 quads are lumped kit devices on the shared lines
  (array include), with their pixels dark, bright or half and half, and on
  COL the drawn quad's extracted capacitance and select devices in four
  sections of line
* mismatch of the column amplifier, the buffer and the bias tree; the 30
  mismatch samples vary the quad alone
* the column amplifier, buffer and bias tree as drawn; they are simulated on
  the schematic with estimated wire loads on the column's lines
* integrate-while-read and windowed readout, which are later work
* the resistance of the column's shared lines other than COL (VRST, VBN,
  VPARK and the controls), which carry their capacitance only (listed in
  signoff/pending)
* the column's other pixels lit: the array include holds their integration
  nodes at VRST and draws no photocurrent through them (below)
* substrate coupling, supply drop along the column and temperature gradients
* device ageing under the transient excursions past VDD listed in section 13

A lit column fails the frame_typical row. The pixel reset between the two
reads recharges every integration node of the column at once through VRST's
1 kOhm source. On a lit column each node has fallen by up to 1 V, so VRST
drops and is still recovering when the pixel reset ends, and each pixel's
reset level sits below the level it integrated from. The output loses the
difference. The drop that the photocurrent puts on VRST's source while
RST_N is low, 28 mV for the column at 100 nA, is the same at both reads and
cancels.

The figures come from copies of the frame bench at tt on commit 47c640c,
run by hand and not kept as benches (extracted quad, schematic column), in
which the array include draws 284 times the photocurrent from the lumped
drains of the column's other pixels. With the column at 100 nA, pixel 1's
node ended the pixel reset at 2.636 V against 2.670 V when it started
integrating, and the judged frame read 0.934 to 0.963 V scaled to 100 nA.
With the column at 130 nA it read 0.919 to 0.956 V, against 0.95 to
1.05 V and 0.984 to 0.986 V with the column dark. With VRST from an ideal
source the column at 100 nA read 0.984 to 0.987 V. The stand-in leaks its
lumped nodes back towards VRST through 100 kOhm, so a lit column is likely
to read lower still. The model starts each node at VRST and has no term for
this, so its agreement in section 6.3 holds for a dark column.

13 Open items
=============

The rows below are not met in the CI run of commit 769f9a9, on the extracted quad with the
column on the schematic, and each stands in signoff/pending. Each carries
its best figure and the attempts recorded in the design failures record,
where analysis and three attempts show it out of reach.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - Device stress (project row)
     - VDD across any two terminals
     - 20.1 mV past VDD at fast_hot (15.1 mV at slow_cold), taken without
       the coupling between the column's control lines
     - The column amplifier's output steps during the reads couple through
       its gain switches into GN, which the row driver holds at VDD through
       1 kOhm, for nanoseconds. The benches' array loads leave out the
       drawn quad's coupling of about 20 fF a quad between GN and INT_N,
       GN and GN_N, and INT and INT_N. With the 72 quads' coupling behind
       the 1 kOhm drivers these lines are kicked much further past the
       rails, so the true excursion is far larger than this figure.
   * - Readout noise (stretch)
     - 300 uV
     - 2485 to 3099 uV (estimate)
     - The amplifier's noise across the 100 kOhm detector; kT/C alone is
       261 uV.
   * - Column settling (stretch)
     - 125 ns
     - 124 to 281 ns (fast_hot, high gain worst)
     - A 1 to 8 mV tail through VBN and VBP after a dark read, larger
       since the second stage doubled for the bus (design failure 1.33).
   * - Pixels cut off at 10 nA (project stretch row)
     - none
     - 0.283 of the samples' pixels (34 of 120, CI run of commit 769f9a9),
       0.209 of a sub-array (model, record of commit 170e4a1)
     - Bias spread before trim; see section 7.

Two cases outside the benches' conditions fail as well, and stand in
signoff/pending with no attempt at a fix yet. In frames at the sequencer's
shortest sleep with the column's other pixels dark and cut off, dim pixels
lose signal and no 1.2 V span in high gain at slow_cold meets the INL limit
(section 5.1, from runs with the array include's stand-in for those
pixels, which overstates the loss). With the column lit, frame_typical
fails (section 12).
