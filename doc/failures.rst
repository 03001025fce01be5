=====================
PIAQ design failures
=====================

Each entry records a failure met while the channel was designed, with its
cause and the fix. Figures name the bench and corner that showed them. They
are from the schematic unless the entry names the drawn quad's extraction.

1 Blocks
========

1.1 Mean detector bias from the input drains
--------------------------------------------

The first sizing of the shared amplifier cascoded only the PMOS loads. The
common branch drain then sits near VDD minus a diode drop while the pixel
outputs sit at the injection gate level, up to 1.1 V apart at fast_hot. With
an hv NMOS gm/gds of 600 to 1500 at L of 5 to 10 um, that difference leaves
about 1 mV of mean detector bias, or 10 nA through the 100 kOhm shunt. The
input devices were given NMOS cascodes biased inside the amplifier, so all
five input drains sit at one voltage.

1.2 Injection efficiency lost on the gate line
-----------------------------------------------

With an injection device of L = 2 um the inj bench gave 0.974 at fast_hot
against an equation value of 0.9999. The injection drain falls 1 V during
the window, the gate must climb about 4 mV to hold the current, and the
amplifier needs about 0.2 mV of input error to charge the 0.6 pF gate line.
The shunt turns that error into lost charge in proportion to the
photocurrent, which the DC equation does not see. An injection device of
L = 10 um and 0.2 pF of compensation give 0.992 to 0.995.

1.3 Wake-up dip of the injection gates
--------------------------------------

The mirror gate line of the amplifier floated to VDD in sleep. At release
the pixel branches pulled the gates down 0.5 V while the common branch
brought the line back through the PMOS threshold, and wake-up took up to
2.8 us. The line is now held through power-down by a series switch.

1.4 Power-down current through the parked outputs
-------------------------------------------------

With the mirror gates held, the PMOS cascode bias drifted only slowly toward
VDD, and the pixel cascodes leaked into the parked outputs and VPARK: 27 nA
at fast_hot, 5 us after power-down. PMOS switches in the output paths, off in
power-down, bring the quad to 3.7 nA.

1.5 Bias tree tie resistor
--------------------------

An rppd resistor between the IBIAS pin and the VBN line made the operating
point of the tree fail at tt and slow_cold (VBN at -3e17 V, vmax warnings
from the resistor model), while it converged at fast_hot. The resistor was
replaced by an always-on NMOS, which ties the two nets with no such trouble.

1.6 Power-down current from a rising VBP line
---------------------------------------------

Once the pd bench started from a true operating point, it read 25.1 nA at
fast_hot, still falling: 29.5 nA at 5 to 10 us after power-down and 10.8 nA
at 45 to 55 us. The VBP leg was cut and the line rose toward VDD on
subthreshold current, charging its own capacitance and, through the
buffer's weakly-on current source, the 2 pF output bus (14.1 nA of the
total). A PMOS series switch now holds the VBP line through power-down, so
the current sources stop at once: 10.1 nA at fast_hot.

1.7 Low-gain range of the column
--------------------------------

The lin bench at slow_cold gave a low-gain range of 1.19 V against 1.2 V.
The low-gain feedback capacitance was 0.238 pF plus 0.952 pF, 1.19 pF against
the pixel's 1.0 pF, a transfer of only 0.84. A 1.2 V output then needs 1.43 V
of pixel swing, which takes the integration node below 1.5 V, where the
injection transistor leaves saturation. The plan's 0.952 pF is the low-gain
total (four times 0.238 pF), so the switched capacitor is 0.714 pF and both
gains transfer 1.05.

1.8 Column amplifier ringing in reset
-------------------------------------

Reset closes unity feedback onto the 1.44 pF bus, and with the high-gain
compensation that loop had about 4 degrees of margin. The output rang and
jumped 0.4 V when CRST fell. A reset Miller capacitor of 0.49 pF, switched
in by CRST, and a 35 uA second stage give 57 to 68 degrees in reset. Its
free plate is kept at VCM by a 1 MOhm keeper. A floating plate made the
operating point fail at slow_cold in low gain, and shorting the plate gave
an overshoot of 0.4 V when CRST rose.

1.9 Settling tail from the bias lines
-------------------------------------

With select windows long enough to see the final value, the settle bench
gave 200 to 250 ns against the 125 ns stretch limit. The output overshoots
by about 2 mV and recovers with a time constant near 100 ns, as the output
bus swing couples into VBP through the buffer's current source and the
second-stage sink couples into VBN. A 0.5 pF decoupling capacitor on VBP
brings tt and fast_hot to 99 to 126 ns. A larger one slows the line's
recovery and is worse. slow_cold stays at 245 ns, and the row is open.

1.10 INL at the dark end in high gain
-------------------------------------

At slow_cold in high gain the lin bench gives an INL of 2.62 mV and a range
of 1.04 V. The deviation from the endpoint line peaks at 2.4 mV between 0.5
and 1 us of integration and falls off beyond. The loop's transient after
the reset switch opens lasts about 0.5 us, so every point but the one-clock
dark point carries its charge. The first-cut quad (injection device of
L = 2 um, 0.6 pF of compensation) gave 1.75 mV and 1.42 V. The time sweep
was replaced by a photocurrent sweep at a fixed 2.5 us, where every point
carries the same start transient. With the first-cut column it gave 1.07 mV
and 1.22 V in high gain, 1.03 mV of it at the integration node.

1.11 Gain switch oxide in power-down
------------------------------------

In power-down the first-stage output of the column amplifier floated up on
leakage toward VDD, and the low-gain PMOS switch, whose gate sits at 0 V,
came within 30 mV of its 3.3 V oxide limit at fast_hot. A switch on PD parks
that node at VCM. Holding the amplifier output at VCM instead drew several
uA, and holding the output bus drew the buffer source's current.

1.12 Reset keeper and reset switch of the column amplifier
----------------------------------------------------------

A keeper of 250 kOhm on the reset Miller capacitor loaded the first-stage
output and added 10 to 15 ns to select settling, so it is about 1 MOhm. A
reset switch from the bus to VCM kicked the first-stage output to VDD
through the Miller capacitor when the output jumped, and the low feedback
factor recovered slowly, so it was dropped.

1.13 Sequencer outputs at the operating point
---------------------------------------------

d_cosim starts every output at zero, so PD, INT_N and GN_N began at 0 V,
the active levels of a channel that should sleep. The wrapper sends these
three inverted, and XSPICE inverters restore them. Swapping the dac_bridge
levels instead (out_low above out_high) switched in about 2 ps and ignored
the 2 ns edges.

1.14 Low-gain read still slewing at the end of its slot
-------------------------------------------------------

Swept in photocurrent at slow_cold, the low-gain output gave an INL of
2.13 mV, of which the integration node carried 0.62 mV. With the select
window stretched from 125 ns to 1 us the INL fell to 0.37 mV, so the error
was settling, not gain. Every dark read swings the column amplifier output
1.2 V down, and with 256 fF of Miller capacitance it slewed for about 55 ns
and was still 3.5 mV from its final value when SEL fell, against 0.1 mV for
a read near full scale. That difference bent the transfer near dark. The
low-gain compensation capacitor was halved to 86 fF. The read now settles
within 0.2 mV, the INL is 0.22 mV, and the low-gain margin is 68 to 69
degrees while reading and 61 to 73 degrees in reset. High gain settled
already.

1.15 Frame transfer off centre
------------------------------

The frame bench gave 0.929 V at slow_cold and 1.140 V at fast_hot against
0.85 to 1.15 V, 1 % from the upper limit. The spread follows the absolute
cap_cmim value, since the output is the photocharge over the feedback
capacitor. The feedback unit grew from 0.238 to 0.246 pF, with the low-gain
capacitor still four units, and the frame now reads 0.900 to 1.103 V.

1.16 Settling tail through VBN
------------------------------

The settle bench still gives 232 to 239 ns at slow_cold. A dark read drives
the column amplifier output 1.2 V down, the gate-drain capacitance of the
second-stage sink pulls the shared VBN line down by 7 mV, the VBP leg of the
bias tree follows, and the buffer current recovers with the VBN line's time
constant of about 250 ns. Three changes were tried and none was kept. A sink
of L = 1 um halves the coupling and gives 85 to 122 ns at slow_cold but
143 ns at fast_hot, with a current that moves against the L = 2 um master.
An RC filter between VBN and the sink's gate spreads the same charge into a
slow drift, 212 ns. A local diode fed from VBP removes the VBN kick, but the
output bus still pulls VBP through the buffer's current source, 156 to
191 ns.

1.17 Park level under the column's gates
----------------------------------------

With the other 71 quads on VPARK as equivalent devices and their gates
dark, the 3 nA replica of the first cut could not restore the line after
sleep entry. VPARK stood at 1.17 V at release at slow_cold and at 1.01 V at
fast_hot, so the quad's gates woke from below their working level, and the
wake bench gave 3.30 us and 3.91 us. The line is now pulled up by a PMOS pass
device whose gate is coupled to VPARK by 0.25 pF in sleep, and VPARK stands
at 2.45 V and 2.25 V at release.

1.18 Sense replica too slow to stop the pull-up
-----------------------------------------------

The first pull-up was driven by a current comparator: a 0.6 nA sink took
the pass gate down, and a copy of the replica on VPARK, W=0.3u and five
devices of L=88u, lifted it back once the line was up. At nA the 440 um
channel answers only after about 100 us, so at tt the pass device stayed on
and drove VPARK to 3.17 V, still rising 50 us after sleep entry. The pass
gate also took 25 us to fall from VDD on 0.6 nA. The gate-coupled pass
device needs no sense at all and cannot ring.

1.19 Recovery of the gate-coupled pass device
---------------------------------------------

The coupled pass device returns VPARK as a diode does, at about 95 mV per
decade of its current, so the last tens of millivolts take milliseconds.
Holding 3 nA, VPARK stood 33 mV under its awake level 1 ms after sleep entry
at tt and 48 mV at fast_hot. Holding 7 nA, it stands 12, 7 and 22 mV under
at tt, slow_cold and fast_hot.

1.20 Replica density of the park level
--------------------------------------

A replica at 5.5 times 100 nA (550 nA in the injection device) put VPARK
only 11 mV above the gate of a 480 nA low-gain pixel at slow_cold, less than
the recovery shortfall of section 1.19. The replica now runs at 5.5 times
the 120 nA high-gain full scale (660 nA), 43 to 54 mV above that gate.

1.21 Judged frame after a real sleep
------------------------------------

Once the frame bench judged the frame that follows 104 us of sleep, the
first-cut park level let the injection gates sink below their working
level during sleep. At release every detector stood 7 to 10 mV under VREF,
so the injection devices were cut off, and the loops lifted the gates on a
10 mV error for more than 3 us, into integration. The 70 nA pixel read
0.79 V and the 80 nA pixel 0.93 V at tt, while the first frame after
power-up read 1.02 V. The park level of section 1.17 brings the judged
frame to 0.98 to 0.99 V.

1.22 Inner node of the park replica stack
-----------------------------------------

The device-stress print of the frame bench gave 6.53 V across the park
replica's lower device at slow_cold, at the first wake edge. The replica was
two devices of L = 60 um in series, and their inner node has almost no
capacitance of its own. When VPARK stepped up by 0.1 V at release, the
gate charge that the quasi-static model hands to the source and drain was
dumped into that node, which rose to 6.5 V and decayed over a microsecond.
The replica is one device of L = 120 um, and the print falls to the
control-line figure of section 1.23.

1.23 Control lines driven past the rails
----------------------------------------

On the schematic quad the frame bench found up to 13.9 mV more than VDD
across a device at fast_hot and 12.7 mV at tt, in the first frame, and
7.6 mV at tt in the judged frame. On the extracted quad, whose wiring couples
the control lines to the pixel nodes, it finds 32.6 mV at tt, 35.6 mV at
fast_hot and 45.3 mV at slow_cold, where the column amplifier's output rises
45 mV above VDD as the channel enters sleep. At the start of reset the integration node, read at VCM, is
joined to the injection drain, which falls by about 1 V, and the reset
switches' gate capacitance pulls RST_N 8 to 14 mV below VSS for a few
nanoseconds through the 1 kOhm driver. GN rises 5 mV above VDD in the same
way during the column reads. The row stays open (1.29).

1.24 Park level after a short sleep
-----------------------------------

With a 2 us sleep at fast_hot VPARK still stood at 1.32 V at release and
wake-up took 3.70 us, since the park switches lift the column's dark gates
only as fast as they conduct near 1.3 V. The sequencer now takes a start
only after 10 us of sleep, and the wake-up after that shortest sleep is 0.88
to 2.11 us over the corners.

1.25 Pass gate never set before the first sleep
-----------------------------------------------

The sequencer left reset in sleep, so the park level's pass gate held what
the supply ramp left and VPARK settled at 3.47 V at fast_hot, with 217 nA
through the replica. The sequencer now wakes the channel for 10 us after
reset, which ties the pass gate to its copy before the first sleep.

1.26 Edge order at sleep entry
------------------------------

With PD_N falling 150 ns before PD rose, the park switches closed while the
pass gate was still tied to its copy, the copy bled away the kick, and
wake-up took 3.09 us at slow_cold. The sequencer now raises PD one clock
before PD_N falls.

1.27 Spread of the park level
-----------------------------

The pass device of W/L 2/0.6 against its copy put VPARK a few millivolts
under a 480 nA low-gain gate in 2 of 40 mismatch samples. Both devices are
now four times the area at L = 1.2 um, with 0.5 pF of coupling. The park
level was not rerun under mismatch.

1.28 Readout noise out of reach
-------------------------------

The noise bench estimates 2.8 mV at tt against the stretch row's 300 uV,
almost all of it from the amplifier's noise across the 100 kOhm detector.
kT/C of the integration and feedback capacitors alone is 261 uV, which
leaves about 150 uV for everything else. Three changes were tried on the
schematic quad at tt, with the noise and power benches, and none was kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Pixel term
     - Total
     - Quad power
   * - none (schematic quad)
     - 2819 uV
     - 2832 uV
     - 13.7 uW
   * - tail current doubled (XMT and XMTS 20 um)
     - 2434 uV
     - 2449 uV
     - 26.6 uW
   * - tail current four times (40 um)
     - 2295 uV
     - 2310 uV
     - 51.2 uW
   * - input and mirror units four times the area (20/10 and 8/10 um)
     - 2571 uV
     - 2585 uV
     - 13.7 uW

Four times the current removes only 19 % of the pixel term, and four times
the area 9 %, while the quad power row allows 17 uW and the quad is drawn at
its 60 um pitch. The row stays open with its best figure in signoff/pending.

1.29 Row drivers kicked past the rails
--------------------------------------

The benches drove RST_N, INT, INT_N, GN and GN_N through 1 kOhm with only the
quad's own switch gates on them. With the column's other 284 pixel switches
of each kind and the lines' 4.3 mm of wire added as lumped kit devices
(array include), the kicks of the column amplifier's gain switches on GN and
GN_N fell from 30 to 19 mV at slow_cold in the frame bench, but the gate
edge and channel charge of the column's reset switches lifted VRST by
0.39 V through its 1 kOhm source at sleep entry, and the isolated
integration drains kept 3.1 V, 100 mV more than VDD. The lumped integration
and gain nodes first started where the bench's transient operating point
left them, near 0 V, and the first reset then pulled RST_N 265 mV below
VSS. They are now held near VRST through 100 kOhm and 33 kOhm, as the dark
pixels of a running array are; with 10 kOhm the wake bench's second
operating point failed at slow_cold. VRST got its 0.86 pF of wire and 20 pF
of cap_cmim decoupling at the column foot (ip/piaq_refcap.sp). The frame
bench then gives 15.2 mV at slow_cold, 16.6 mV at tt and 18.0 mV at
fast_hot past VDD, on GN
during the reads, where the output's steps couple through the column
amplifier's gain switches into a line held at VDD through 1 kOhm.

1.30 Column buffer drain below VSS in sleep
-------------------------------------------

The channel charge of the buffer's power-down switch left the follower's
drain 42 to 46 mV below VSS for the whole sleep at slow_cold, while its gate
sat at VDD, 45 mV more than VDD across the device. A keeper of 0.6/0.6 um
now holds the drain on VSS in sleep. With it and the control-line loads of
1.29, the pd bench gives 14.0 nA at fast_hot, against 12.5 nA before.

1.31 Pixels cut off before trim
-------------------------------

A pixel whose detector bias sits more than 1 mV under VREF carries no
current at 10 nA and reads dark, and over the 30 mismatch samples at tt 28
of 120 pixels do so on the extracted quad. The offset bench was run on the
schematic quad with the amplifier's input and mirror units enlarged, at tt
with 30 samples:

.. list-table::
   :header-rows: 1

   * - Input and mirror units
     - Bias sigma
     - Cut off at 10 nA
     - Device area of the amplifier's units
   * - 10/5 and 4/5 um (drawn)
     - 1.33 mV
     - 0.317
     - 560 um2
   * - 20/10 and 8/10 um
     - 0.66 mV
     - 0.133
     - 2240 um2
   * - 40/20 and 16/20 um
     - 0.33 mV
     - 0 of 120
     - 8960 um2

Only the largest meets the stretch row on 30 samples, with more device area
than the whole 3600 um2 quad, and the model still gives about 0.1 % of a
sub-array's pixels cut off at that spread. The drawn units are kept, and
the row stays open. A trim of the shared branch, or a detector common
returned 1 to 2 mV below VREF (section 7 of the datasheet), is the way to
meet it.

1.32 Floating pass gate of the park level
-----------------------------------------

At fast_hot the pass gate of the park level, left floating on its 0.5 pF in
sleep, sank by 0.1 V through a 33 ms sleep after a sequenced frame and by
0.27 V through the next, about 14 pA off the gate. The pass device opened,
VPARK climbed to 3.36 and then 3.59 V, and the supply current over the last
millisecond of the two sleeps was 191 and 260 nA, most of it from VDD
through the replica into VREF. The old pd bench started its sleep 5 us
after a DC operating point, where the gate and VPARK held, and read
14.3 nA. The pd bench now runs three frames from the sequencer at 30 frames
a second (2.28). The fix is a restore device from the copy's gate to the
pass gate, whose own gate sits one copy's drop lower, so it passes 140 to
150 pA at most. That leaves the lift at sleep entry as it was (VPARK within
8 mV of the old figure 13 us after sleep entry) and holds the gate 3 mV
under its copy. The pd bench then reads 15.1 nA at fast_hot, 11.8 nA at tt
and 9.7 nA at slow_cold in both sleeps, and the wake after the second sleep
takes 1.27 to 1.38 us.

1.33 Column reset on the drawn bus
----------------------------------

The column amplifier's reset loop and its four clocks of CRST were sized
for a 1.2 pF bus. The drawn quad's extraction put 3.6 pF on COL for the
column's other 71 quads (2.29). On that bus the reset loop, with 2.5 kOhm
of reset switch and a 35 uA second stage, had 44 degrees of margin at
fast_hot and was still ringing when CRST fell. COL's residue reaches the
output multiplied by the bus over the feedback capacitor, about 15, and it
followed the previous read's swing, so a read after a dark reset-level read
landed 40 to 60 mV high. The frame bench at tt read 0.918 to 0.949 V
(signoff sim, frame bench on the drawn bus, before the fix). A column deck
of three reads (a 1.1 V read, then two empty reads), run by hand and not
kept among the benches, gave 10 to 61 mV between the two empty reads over
corners and gains. Each change was tried on it and on the csa bench. A
reset switch four times wider alone: 1.2 to 75 mV, the high-gain loop at
49 degrees. Twice the second-stage current alone: 0.9 to 44 mV. Six clocks
of CRST alone: 0.4 to 19 mV. The first two together: 1 to 17 mV at 61 to
72 degrees, and with six clocks of CRST 0.01 to 0.6 mV. The read phase
then settled too slowly, since the bus lowers the feedback factor in high
gain from 0.14 to 0.059, and the first read lost 2 %. A 31 fF Miller
capacitor in place of 83 fF, with XCCR raised to keep the reset crossover,
brought the read loop to 10 to 13 MHz and the deck to 0.3 mV at most.

The model bench then put the model 0.61 to 0.65 % above the chain. The
quad's COL line ran 0.6 um from VRST in each pixel band and on the Metal3
edge column, 21 fF of coupling a quad, 1.5 pF for the column. After
integration VRST recovers through its 1 kOhm against the column's gain
capacitors, which high gain holds on it, with a time constant of about
230 ns, and it was still rising 1.6 mV through the signal read, which the
coupling carried onto the feedback capacitor. With that coupling moved to
VSS in the chain's deck the chain agreed within 0.04 %. COL now runs 1.8 um
beyond VRST on Metal4 and beside VSS on the edge column: 31.4 fF of wiring
a quad, 4.0 fF of it to VRST, 2.9 pF for 71 quads.

The fix is that line, a 70 uA second stage, a reset switch of 8 um, the
31 fF Miller capacitor and XCCR of 0.54 pF, and six clocks of CRST, which
make each read slot 12 clocks and the awake part of a frame 361 clocks. On
the redrawn bus six clocks are still needed: with four the deck gives 0.9
to 7.4 mV, with six 0.12 mV at most. The csa bench gives 67 to 81 degrees
in reset and 76 to 79 degrees in the read, the model bench 0.18 to 0.19 %
and the frame bench at tt 0.984 to 0.986 V. The settle bench's tail through VBN
(1.16) grows with the sink's width, 124 to 281 ns against 107 to 159 ns on
1.2 pF.

1.34 Park level over a run of the shortest sleeps
--------------------------------------------------

In frames at the sequencer's shortest sleep, 19.1 us apart, with the
column's other pixels dark and cut off, dim pixels lose signal: parked
gates that wake under their settled levels leave the photocurrent in the
shunt until the loop lifts them, with a drive no larger than the
photocurrent through the shunt. The runs that showed it are copies of the
frame bench on commit 47c640c, run by hand on the drawn quad's extraction,
with the array include's stand-in for the column's other pixels. There a
10 nA pixel at slow_cold read 86.0, 29.6, 11.2 and 0.2 mV in the first four
frames, and no 1.2 V span in high gain met the 2.4 mV INL.

The same runs were first read as a failure of the wake-up row and
frame_typical: VPARK fell at every wake, and the 100 nA wake-up passed
3 us within ten to sixteen frames. That
reading was wrong. The stand-in drives all 284 of the column's other gates
from an ideal 0.5 V source while the channel is awake, where the drawn
quad's own cut-off gates end the second frame's awake part at 1.41 to
1.44 V at tt (a hand-run copy on commit 4bbba26), so each sleep entry took
more charge off VPARK than the column's own quads would, and the fall is
the stand-in's. The cause was also misread as the pass device's 8 to 9 nA,
which is its current while awake; in sleep it lifts the line with
microamps, 0.58 to 6.7 uA over the last 2 us of each sleep in the same tt
run. No run yet holds the case with the column's own quads on VPARK, no
bench runs more than one shortest sleep, and no fix is made; the linearity
case stands in signoff/pending.

1.35 Lit column on VRST
-----------------------

The pixel reset between the two reads recharges every integration node of
the column at once through VRST's 1 kOhm source. On a lit column the nodes
have fallen by up to 1 V, and VRST is still recovering when the pixel reset
ends, so each reset level sits below the level its pixel integrated from.
In copies of the frame bench at tt on commit 47c640c on the drawn quad's
extraction, run by hand with 284 times the photocurrent drawn from the
array include's lumped drains, pixel 1's node ended the pixel reset 34 mV
under its start of integration, and the judged frame read 0.934 to 0.963 V
with the column at 100 nA against 0.95 to 1.05 V. With an ideal VRST it
read 0.984 to 0.987 V. The array include holds the other pixels' nodes at
VRST, so no bench showed it. No fix is made yet, and the case stands in
signoff/pending.

2 Benches
=========

2.1 Operating point in the sleep state
--------------------------------------

The frame bench starts in sleep, where every integration node is isolated
and, in low gain, the column amplifier's input and switched feedback node
float as well. The operating point fails and ngspice falls back to a
transient start with every injection gate near 0 V. The 3 nA park keeper
cannot charge the gates before the first start. With the first-cut column
amplifier the loop crept up on a 10 mV error and pixels 2 to 4 barely
integrated (frame at tt). A node shunt fixed the analog operating point but
not the one with XSPICE elements present. The cold start is kept as the
power-up case that the 10 us first wake exists for, and the frame rows are
met from it at every corner.

2.2 Column amplifier railed before the first read
-------------------------------------------------

With CRST low from wake to the first read and every select switch open, the
column amplifier's input is a floating bus, and the amplifier integrated its
own offset to the 3.3 V rail. The first 100 ns reset could not bring it back
and settle before SEL, so pixel 1 read 0.70 V against 2.11 V (frame at tt).
The sequencer now holds CRST high whenever the channel is awake and no charge
is being transferred, and low in sleep, where a closed reset switch drew
348 nA in the pd bench.

2.3 Zero-length integration at the dark point
---------------------------------------------

With no integration clock, INT falls in the instant RST_N rises, and the
reset switch's charge splits between the drain node and the integration node
differently from every other point. The dark point read 4 mV low and set an
INL of 3.4 mV at high gain, slow_cold. The sweep now starts at one clock of
integration, as the sequencer never integrates for none.

2.4 Reset pulse over the select window
--------------------------------------

The first lin bench held CRST high for eight clocks before the reset-level
read, so it overlapped SEL and the charge went through the reset switch. The
dark output read -1.23 V. The pulse is four clocks, with one clock before SEL.

2.5 Silent transient operating point in the quad benches
--------------------------------------------------------

The gain capacitor node floated in high gain, gmin and source stepping
failed, and ngspice fell back to a transient operating point without an
error: the amp bench showed DET at 1.19 V with the loop open, and the loop
bench a loop gain of -23 dB at slow_cold, 10 nA. The gain capacitor is now
parked on VRST in high gain, every quad bench runs gmin stepping from the
start (noopiter), and each prints no figure unless DET is held.

2.6 Power-down benches started from a transient operating point
---------------------------------------------------------------

The wake and pd benches first started in the wake state, with INT and CRST
low, so the integration nodes and the column bus had no DC path and ngspice
fell back to a transient operating point without an error. Both benches now
start in reset with CRST high and release CRST before sleep, as the
sequencer does.

2.7 Column bench operating point
--------------------------------

With three low-gain feedback units instead of four, the csa bench's
operating point failed at slow_cold in high gain, and the loop gain came
from a transient start. A nodeset on the switched feedback node joins those
on the bus and the outputs, and every corner converges.

2.8 Settling windows too short to measure
-----------------------------------------

The settle bench first used the sequencer's slot, one clock after CRST and
five clocks of SEL. Two of six cases left the output still moving at the end
of the window, so no settling time could be given, and the others took the
final value from a waveform still drifting by 2 mV. The recorded slot now
has 200 ns after CRST and 400 ns of SEL, and the figure became 99 to 245 ns.

2.9 Control variables named after ngspice commands
--------------------------------------------------

The lin bench's control loop named its vectors step and stop, which are
ngspice commands, and every run stopped with an invalid TSTOP. They are
step_length and run_end.

2.10 Noise bench operating point
--------------------------------

The hold state isolates the integration nodes, and the operating point of the
noise bench failed with a 10 TOhm shunt. A 1 TOhm shunt converges, and its
noise current of 0.13 fA/rtHz is far below the injection current's.

2.11 Sweep values read back from an unsaved vector
--------------------------------------------------

The photocurrent lin bench reads its run length from a source at the
operating point. The save line named only the transient vectors, so the
operating point kept none, the run length was empty, and every transient
stopped with an invalid TSTOP. The probe is saved as well.

2.12 Junction diodes in the array include
-----------------------------------------

The amplifier drain junctions of the column's other quads were first
modelled with the kit's antenna diodes. The transient stopped with a
timestep too small in the corner diode of the p+ antenna model 48 us after
sleep entry. Off MOS devices with only their drain junction carry the same
capacitance and converge.

2.13 Stand-in current on VREF
-----------------------------

The replica that sets the bright level of the column's other gates first
returned its 100 nA to VREF, which the bench feeds through 1 kOhm. VREF
rose by 0.1 mV, a 1 nA error in every detector shunt, and by 0.48 mV with
the 480 nA replica. The array include now runs its stand-ins and the other
quads' detector nodes on a copy of VREF.

2.14 Sign of the detector offset
--------------------------------

A detector common terminal 1 mV below VREF raises the gate of that pixel
instead of cutting it off, since the pixel must then inject 10 nA more into
its shunt (gate at 2.04 V against 1.90 V at tt, dark). The pixel is cut off
with its common terminal 1 mV above VREF, and its gate then sits at 0.54 to
0.71 V over the corners.

2.15 Clock edges in a long sleep
--------------------------------

The frame bench with 104 us of sleep took 10 minutes at tt, and 132,000 of
its 168,000 time points lay in the sleep. Every clock edge through the
adc_bridge is a breakpoint of the analog solver. A digital oscillator cut
the sleep's points by six, but Icarus then reported time reversals whenever
the analog solver rejected a step after a clock event. The clock source now
pauses between the frames, which the sequencer's sleep state does not need,
and the bench takes about 4 minutes.

2.16 A statistic from one value a sample
----------------------------------------

The offset bench first printed bias_mv for all four pixels, and the
sign-off tool refused the row, since a sigma over samples takes one value
a sample. The row takes pixel 1, and the other three are printed beside it
under their own names.

2.17 Control-language substitution
----------------------------------

ngspice read $k.x inside a vector name and $line[acmag] inside an alter as
list subscripts, and does not expand a variable inside a variable name
($bias$k). The loops were written out for the four pixels, and the loop
bench alters each probe by name.

2.18 Every node of a frame
--------------------------

The device-stress print needs every terminal voltage of the channel. With
every vector saved, the kit's hv devices add seven inner nodes each, and
the first rawfile held 976 vectors and 1.3 GB. Pausing the clock cut it to
480 MB, which the post step reads in about 0.6 GB of memory. ngspice offers
no save list that keeps subcircuit nets and drops device-inner nodes.

2.19 Operating point of the lin bench on the extracted quad
-----------------------------------------------------------

With the drawn quad, the operating point of one photocurrent point at
slow_cold in high gain failed, and the transient fallback stopped with a
timestep too small at VREF. Gmin stepping from the start (noopiter), as in
the quad benches, converges at every point.

2.20 Frame plot stopped by an open row
--------------------------------------

`make frame-plot` ran the frame bench through signoff sim, which exits 1
when a row of the bench is missed, and the open device-stress row stopped
make before the plot was drawn. The recipe now draws the plot whatever the
rows say, after removing the old waveform, so a run that writes nothing
still fails.

2.21 Inner net names of the drawn quad
--------------------------------------

Once the drawn quad replaced the schematic in the channel, the frame post
step asked for v(xdut.xquad.xpix1.x) and failed at every corner, since the
flat extraction names that net xpix1_x. The benches, post steps and plot
use the extracted names.

2.22 Clock paused inside the shortest sleep
-------------------------------------------

With the 10 us minimum sleep, the frame bench's clock pause began 3 us
after the first frame ended, so the sleep counter stopped short and the
second start at 141 us was ignored. The post step caught it (two reads a
pixel, four expected). The pause now begins after the minimum sleep.

2.23 Fault patch against a moved neighbour
------------------------------------------

The patch of the park-level fault carried the coupling capacitor's line as
context, and doubling that capacitor made the patch fail to apply, which
the fault check reports as an error. The patch was regenerated against the
final netlist.

2.24 Undrawn cell in the drawn configuration
--------------------------------------------

Once the inj bench held the reset-level decoupling, the quad's own
configuration, of kind analog, failed its injection row in CI: first as an
unknown subcircuit, then, with the cell listed as schematic only, because a
row of a drawn configuration may not rest on an undrawn cell. The
decoupling was drawn (layout/piaq_refcap.py) and is checked and extracted
beside the quad.

2.25 Mismatch draws moved by bench devices
------------------------------------------

Adding the lumped switches of the control-line load to the offset bench
changed the order in which ngspice draws the devices' mismatch, so the 30
fixed-seed samples became a new draw. The bias spread of pixel 1 moved from
1.45 to 1.00 mV and the cut-off count from 32 to 25 of 120 with no change to
the quad, and the PD-line devices of 2.27 moved them again, to 1.10 mV and
28 of 120. The two devices of the park level's restore device (1.32) moved
them once more, to 1.31 mV and 34 of 120. Figures before and after that change are not compared as a design
result.

2.26 Model decks behind the array load
--------------------------------------

The model's block decks were written against the array include before the
control-line load and the decoupling were added, so the model's pixel and
quad runs lacked both while its transistor chain had them. The decks now
instantiate the same loads as the channel benches, and the agreement moved
from 0.004 % to 0.08 % at tt.

2.27 PD line without the column's switches
------------------------------------------

The array include tied the other quads' amplifier load switches to VDD as
if always off, so PD carried only the stand-in switches, and neither PD nor
PD_N had its 4.3 mm of wire. The switches now take their gates from PD,
the 71 mirror-gate holds are lumped on PD, and both lines carry their wire.
Wake-up at slow_cold moved from 0.96 to 0.90 us and the power-down current
at fast_hot from 14.05 to 14.29 nA.

2.28 Sleep started from a DC operating point
--------------------------------------------

The pd and wake_long benches began their sleep a few microseconds after a
DC operating point, so a floating node started where the operating point
put it, not where a sequenced frame leaves it, and neither bench saw the
drift of 1.32. Both figures now come from one bench that runs the
sequencer through three frames with two 33 ms sleeps. The clock stops just
after the third start, which holds the wake state while the loop settles,
and the wake-up is taken from the last release.

2.29 Column bus as a plain capacitor
------------------------------------

The array include put 1.2 pF from COL to VSS, an estimate of wire and
switch junctions, and the csa and settle benches loaded the bus with one
schematic pixel. The drawn quad's extraction gave 40.9 fF of wiring a
quad, half of it to VRST, and its eight select devices add their
junctions, 3.6 pF for 71 quads in an AC run of the new load at tt (2.9 pF
since COL was moved off VRST, 1.33). Every
bench now carries the column's other quads on COL as the extraction gives
them: the capacitance to VRST, INT, INT_N, VDD and VSS, the select devices
as kit devices, and 13.2 Ohm of Metal4 line a quad in four sections. The
instance comes last in each deck, so the design's mismatch draws stay
where they were: the offset bench's 30 samples give the same bias sigma and
pixels cut off as before. The select devices also give COL a DC path in
sleep, so the wake, wake_bright and wake_short benches now reach their
operating point where they fell back to ngspice's transient start, whose
held lines begin near 0 V. Their figures moved, the shortest sleep's
wake-up from 2.12 us at slow_cold to 1.36 us at fast_hot and the wake_up
row from 1.10 to 0.98 us (CI runs of ad30404 and 769f9a9); the new start
and the new load were not run apart.
