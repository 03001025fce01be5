==========================
PIAQ design review record
==========================

1 Scope
=======

The findings below come from working concrete cases through the plan of the
channel by hand, against the specification alone, before design work:
headroom, range, stability and start-up at the worst corner with real loads,
the sequencer's state sequence and the CPU time of the longest run. Each was
shown with a failing case, and the plan was changed. Findings PR1 and PR2
came up while the first-cut blocks were sized and change the architecture,
so they are recorded here in the same form.

The first cut was then simulated against the array it sits in, which gave
the second round of section 3, and the park level that came out of it was
reviewed on its own (section 4). DR31 and DR32, at the end of that
section, came from the frame bench once the column's loads were put on the
control lines and VRST. Section 5 holds the cases of a second reading of
the plan, each with what the simulation showed.

2 Findings
==========

The table gives each finding, its failing case, its severity, the fix and the
bench row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With only PD deasserted in the wake state, the injection drain floats for
       3 us. The gate rails near 2.7 V, reset kicks the detector by about
       0.5 V, and its recovery of 0.8 us or more eats into integration, about
       4 % of signal for each 0.1 us.
     - high
     - RST_N is held low whenever INT is low (sleep, wake, hold, read), except
       one clock at the integrate-to-hold change.
     - wake row, driven at the sequencer's levels; frame and frame_typical
       rows at every corner; sequencer_bench row, whose testbench checks that
       RST_N and INT are never both inactive while awake except in the gap.
   * - DR2
     - Sampling the reset level after CRST makes the output VCM minus the
       integration node, about -0.1 V at 100 nA instead of 1.0 V. The 1.1 V
       pedestal from VRST to VCM is never removed.
     - high
     - Each frame reads the four signals, resets the pixels, then reads the
       four reset levels. The output is the difference.
     - frame_typical and frame rows.
   * - DR3
     - Pixel branch outputs sit at the injection gate level and the common
       branch at its diode level. Divided by the amplifier gain, the 0.6 V
       difference over corners leaves up to 1.5 mV of mean detector bias, so
       15 nA through the shunt and 13 to 24 % error at the output. The inj
       and offset rows cannot see a mean offset.
     - high
     - Cascoded PMOS mirror loads, 60 dB of gain and a budget of 0.3 mV of mean
       bias error at every corner (see also PR1).
     - frame rows at every corner; the inj bench prints the mean detector bias
       (bias_mean_mv).
   * - DR4
     - Parked at VREF, an amplifier output leaves the park on a 10 mV error and
       slews at about 0.24 uA, taking 1.75 us for 1.15 V at slow and cold and
       5 to 9 us at 10 nA. Compensation for 60 degrees adds about 0.6 pF and
       pushes wake-up to about 3.4 us.
     - high
     - The injection gates are parked near their operating level through sleep
       by a replica of the injection transistor (VPARK). Compensation is sized
       for 55 degrees at slow and cold.
     - wake row after a 1 ms sleep at every corner, with 10 nA printed beside
       it; phase_margin row with the same compensation.
   * - DR5
     - A 1.2 V sequencer cannot switch the hv devices (a PMOS reset switch at
       2.7 V keeps 1.6 V of VSG with a 1.08 V gate), and one GN line drove a
       PMOS switch in the pixel and an NMOS switch in the column, swapping
       the gains.
     - high
     - Controls swing to VCTRL from the array's drivers, which also supply the
       complements. GN_N is a port, and GN high is high gain in both blocks.
     - frame bench with the sequencer through VCTRL-level drivers; csa and lin
       rows in both gains.
   * - DR6
     - The frame transfer had no budget. Injection 0.991, drain charge 0.98,
       column amplifier 0.995 and buffer 0.985 multiply to 0.951 at typical,
       on the 0.95 floor, and the model had no drain-charge term.
     - high
     - Transfer budget centred on 1.00 V by the column feedback capacitors
       (near 0.238 and 0.952 pF), and a drain-charge term in the model.
     - frame_typical row; the frame bench prints each stage's gain;
       model_agreement row, whose model carries the drain-charge term.
   * - DR7
     - At slow and cold the PMOS follower needs about 1.0 V of VSG, leaving
       0.3 V for its current source at the top of a 1.2 V range. Its gain falls
       2 % there, and coarse steps read the range as 1.125 V. PMOS integrate
       and gain switches keep only 0.09 to 0.16 V of overdrive at the bottom.
     - high
     - Buffer current source kept saturated at the top of the range, lin steps
       of 0.1 V, and transmission-gate integrate and gain switches.
     - linear_range and inl rows at slow and cold, both gains.
   * - DR8
     - A column amplifier sized for high gain (feedback factor 0.14) keeps
       about 16 degrees in low gain (0.30). A PMOS select switch of W/L 2 is
       21 kOhm, a 21 ns pole on 1 pF.
     - medium
     - Miller capacitor switched with GN. Select switch on-resistance times
       1 pF under 5 ns, with its junctions counted in the bus.
     - column_stability row in both gains; column_settling row in low gain.
   * - DR9
     - After each dark read the follower must lift the 2 pF bus by 1.1 V at
       CRST on its bias current, 110 ns at 20 uA, so the reset sample is taken
       early.
     - medium
     - Buffer current of 35 uA.
     - frame rows (every reset-level read follows a bright read);
       column_settling row timed from CRST.
   * - DR10
     - Timed from SEL falling, the deselect edge after the charge has moved,
       the settle bench reports a few ns.
     - medium
     - Timed from the select edge and from CRST falling, worst of the two.
     - column_settling row; tests of the settling measurement on waveforms
       whose two edges give different answers, in either order.
   * - DR11
     - At 3.6 V, tail and power-down switches and any inverter on VDD put
       3.6 V across the hv gate oxide, which is rated for 3.3 V.
     - medium
     - Switch gates are driven from VCTRL, at most 3.3 V. Power-down switches
       are NMOS at the foot of each path with L of 0.6 um or more. No
       inverter or control-driven PMOS sits on VDD. Superseded by DR16 and
       DR26: controls swing to VDD, no device may see more than VDD, and
       the quad's tail switches sit above their devices.
     - device_stress row of the frame bench at every corner.
   * - DR12
     - When INT and RST_N switch on one edge near dark at slow and cold, both
       switches conduct for about 0.2 ns and VRST feeds 0.1 to 0.2 fC into the
       integration node, 0.4 to 0.8 mV at high gain.
     - low
     - One clock with both switches off at the integrate-to-hold change.
     - inl row with the sequencer's edges; sequencer_bench row, which checks
       the one-clock gap.
   * - DR13
     - Modelling the other 71 quads' select switches as 284 PSP devices makes
       every bench with the bus load about six times slower.
     - low
     - Array loads are capacitors in one include file.
     - CI wall time, recorded in the README.
   * - PR1
     - The cascoded loads of DR3 equalise the PMOS drains but not the NMOS
       input drains. With the common branch drain near VDD - VSG and the pixel
       outputs at the gate level, up to 1.1 V apart at fast and hot, and an
       hv NMOS gm/gds of only 600 to 1500 at L of 5 to 10 um, about 1 mV of
       mean bias error remains, 10 % of the output at 100 nA.
     - high
     - NMOS cascodes on all five input devices, biased inside the amplifier,
       so every input drain sits at the same voltage.
     - inj bench mean bias (bias_mean_mv) at every corner; frame rows.
   * - PR2
     - A VBP line routed to the cascodes of all 72 quads floats to VDD in
       power-down. At wake its 5 uA leg must pull about 6 pF back by 0.8 V,
       about 1 us, before the amplifiers are biased.
     - medium
     - The quad biases its own cascodes and does not use VBP. The quad takes
       VPARK in its place. VBP serves only the column amplifier and buffer,
       and a series switch holds its line through power-down.
     - wake row at every corner; powerdown_current row.

3 Second round: the first cut against the array
================================================

Each finding below was measured on the schematic of the first cut, with the
project's own cells, at the corner named. The figures in the last column are
from the sign-off run named in the README, on the extracted quad.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - The park line is shared by all 72 quads of a column, about 157 pF of
       injection gates behind their park switches, but a 3 nA replica drove
       it and the benches loaded it with 0.8 pF. With the column dark at
       sleep entry, VPARK fell from 2.26 V to 1.17 V at slow_cold, and
       wake-up took 3.48 us there and 4.46 us at fast_hot.
     - high
     - The gates are parked above the brightest gate and the line is pulled
       up by a PMOS pass device (section 4). The array include carries the
       other 71 quads as kit devices on VPARK and VBN, dark, bright or half
       and half.
     - wake_up row with the column load; wake_after_dark,
       wake_after_bright_low_gain and wake_after_long_sleep rows at every
       corner.
   * - DR15
     - A pixel whose bias sits 1 mV or more below VREF carries no current at
       10 nA and reads dark. Over 30 samples at tt, 33 of 120 pixels were
       cut off at 10 nA and 14 passed 1.2 V at 100 nA, while the bias spread
       row passed at 1.88 mV.
     - high
     - The shared branch is sized for its share of the spread (PR3), and the
       offset bench counts both losses. A trim of the shared branch is left
       to later work.
     - pixels_cut_off and pixels_over_range stretch rows; bias_spread row.
   * - DR16
     - PMOS switches with their sources near VDD were driven from 3.3 V at a
       3.6 V supply. They leaked about 1 nA a quad into VPARK, and the held
       mirror gate rose from 2.83 V to 3.53 V in a 30 ms sleep at fast_hot.
     - medium
     - Controls swing to VDD at every corner. Held lines are shown after a
       30 ms sleep.
     - the corners' vctrl; wake_after_long_sleep row.
   * - DR17
     - In sleep the column amplifier pulls its output and the output bus to
       VDD, so its reset and gain switches hold VDD from gate to drain.
     - medium
     - VDD across a device is allowed. The frame bench prints the largest
       voltage across any two terminals of any device of the channel.
     - device_stress row (missed, see the pending list).
   * - DR18
     - The linearity bench swept time at 100 nA, which hides every error that
       depends on current and left a start-of-integration transient at its
       dark point (range 1.04 V).
     - medium
     - Photocurrent swept at a fixed 2.5 us in both gains.
     - linear_range and inl rows.
   * - DR19
     - The loop probe sat in one gate line. With all four lines driven
       together the margin at 100 nA and slow_cold was 63.5 degrees against
       70.2 degrees, and the gain margin fell from 53 to 24 dB.
     - medium
     - Probes in all four lines, pixel 1 alone and all four together. The
       row takes the lower margin.
     - phase_margin row.
   * - DR20
     - The column amplifier's reset loop, unity feedback onto the bus, had
       no stability figure.
     - medium
     - The csa bench also breaks the loop with CRST high, in both gains.
     - column_stability row.
   * - DR21
     - The frame rows judged only the first frame after power-up, which
       starts from a transient operating point with a 10 us wake.
     - medium
     - The judged frame follows 104 us of sleep and a 3 us wake. The first
       frame is printed beside it. With the first-cut park level the judged
       frame read 0.79 V for its 70 nA pixel at tt.
     - frame and frame_typical rows.
   * - DR22
     - The planted power-down fault also collapsed the frame, and its patch
       no longer applied without fuzz.
     - low
     - The patch is regenerated, and a subtler slip is added that only the
       wake rows catch (the park level's pass-gate switch on PD_N).
     - fault check of the channel configuration.

4 Review of the park level and power-down
==========================================

The revised park level and power-down were worked through concrete cases
against the specification and the plan alone, with single-device checks on
the kit's hv models (DR23 to DR26). The park level that was built (PR4)
differs from the plan's, so it was reviewed again against the specification,
the plan and its netlist alone, on a reduced quad bench with the kit's models
(DR27 to DR30). That review found it sound on a bright column pushing VPARK
up, on 100 mV of supply ripple, and on its stability (no ringing at any
corner). Its 30 ms sleep started from a DC operating point, which hid the
drift of the floating pass gate that DR33 records.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - An NMOS source follower with its body at VSS cannot park high. With
       its gate on a 3.0 V supply even W/L of 100/1 reaches only 2.06 V at
       slow_cold, 0.20 V under the gate of a 100 nA pixel.
     - high
     - A PMOS pass device lifts the line (PR4).
     - wake rows at slow_cold; wake bench prints VPARK at release.
   * - DR24
     - A gate parked above its working level injects through the whole sleep
       if the drain is held at VRST, 193 to 219 nA a pixel, which a pd bench
       reading only VDD does not see.
     - high
     - Reset and integrate switches both open in sleep. The wake state
       closes the reset switch at once.
     - powerdown_current row with the VRST current beside it; sequencer
       tests of the sleep outputs.
   * - DR25
     - The 480 nA low-gain full scale puts its gate 75 to 80 mV above a park
       level set at 2.5 times 100 nA, so a bright low-gain column dumps about
       13 pC onto VPARK at sleep entry.
     - medium
     - The replica runs at 5.5 times the 120 nA high-gain full scale.
     - wake_after_bright_low_gain row.
   * - DR26
     - With switches at the foot of the tails, the column's 72 tails draw
       their gate charge from VBN at wake. VBN fell from 0.793 V to 0.725 V
       at slow_cold and a tail reached 43 % of its current in 0.2 us.
     - medium
     - The quad's tail switch and its cascode-bias switch sit above their
       devices, whose sources stay on VSS.
     - wake rows with the column's tails on VBN.
   * - PR3
     - The four pixels of a quad share the error of the common branch. Each
       unit device of a branch contributes 1.32 mV at tt (measured with the
       mismatch of all other devices off), so the shared branch alone gave
       half the variance of every pixel, 1.87 mV in all.
     - medium
     - The shared branch is four unit devices at four times the unit
       current, its mirror diode four loads wide. The tail grew from 3.2 to
       4.0 uA, 0.48 uA a unit. On the extracted quad the spread is 1.33 mV
       over the 120 pixels of 30 samples at tt, and the mirror pole moved
       up, so the common-mode loop margin at slow_cold rose from 63.5 to
       72.6 degrees on the schematic and is 73.0 degrees extracted.
     - bias_spread, phase_margin and quad_power rows.
   * - PR4
     - A pass device under a nA amplifier adds the amplifier's pole to a line
       whose own pole sits at a few hundred hertz in sleep, and at nA the
       loop either rings or cannot deliver the 160 pC of a dark column in
       time. A comparator version drove VPARK to 3.17 V at tt, since its
       sense replica answered only after about 100 us.
     - high
     - The pass device's gate is tied to a quarter-size copy while awake and
       coupled to VPARK by 0.25 pF in sleep, so the pass device lifts the
       line back to the level it left. It holds about 7 nA and carries
       80 uA when the dark column pulls VPARK down by 1.2 V.
     - wake rows, all four, at every corner; powerdown_current row.
   * - DR27
     - A sleep of a few microseconds leaves VPARK near its low point, since
       the park switches lift the dark gates only as fast as they conduct.
       After a 2 us sleep at fast_hot VPARK stood at 1.32 V at release and
       wake-up took 3.70 us (3.18 us at tt). The sequencer slept until the
       next start, so such a sleep could occur.
     - high
     - The sequencer takes a start only after 10 us of sleep and ignores an
       earlier one.
     - wake_after_short_sleep row at every corner; sequencer tests with
       starts during the shortest sleep.
   * - DR28
     - The sequencer left reset in sleep, so the pass gate was never set
       from its copy and held what the supply ramp left. VPARK settled at
       3.47 V at fast_hot, and 217 nA ran through the replica into VREF until
       the first wake, against the 20 nA power-down limit.
     - high
     - After reset the sequencer wakes the channel for 10 us before the
       first sleep.
     - sequencer tests of the outputs after reset; powerdown_current row,
       whose bench sleeps after an awake spell as the sequencer does.
   * - DR29
     - If the park switches close while the pass gate is still tied to its
       copy, the copy bleeds away the kick. With PD_N falling 150 ns before
       PD rises, wake-up took 3.09 us at slow_cold.
     - medium
     - PD rises one clock before PD_N falls at sleep entry.
     - sequencer test of the edge order; every wake and pd bench drives the
       same order.
   * - DR30
     - The pass device of W/L 2/0.6 against its copy spread the park level
       by 23 to 36 mV (sigma), so in 2 of 40 samples it sat a few millivolts
       under the gate of a 480 nA low-gain pixel.
     - low
     - The pass pair is four times the area at L = 1.2 um, which halves the
       spread, and the coupling capacitor is doubled to 0.5 pF. Not rerun
       under mismatch.
     - none under mismatch; the wake rows at the nominal corners.
   * - DR31
     - With the column's 284 other reset switches on VRST, their gate edge
       and channel charge lifted VRST by 0.39 V through its 1 kOhm source at
       sleep entry at slow_cold, and the isolated integration drains kept
       3.1 V, 100 mV more than VDD.
     - medium
     - 20 pF of cap_cmim decoupling on VRST at the column foot
       (ip/piaq_refcap.sp, drawn as four units in one column's width), in
       the channel and in every transient quad and column bench.
     - device_stress row (missed by 15 to 18 mV, see the pending list);
       frame rows.
   * - DR32
     - The column buffer's power-down switch left the follower's drain
       45 mV below VSS for the whole sleep under a gate at VDD.
     - low
     - A keeper holds the drain on VSS in sleep.
     - device_stress row; powerdown_current row.
   * - DR33
     - After a sequenced frame the floating pass gate sank through 33 ms
       sleeps at fast_hot, drawing 190 to 260 nA.
     - high
     - A 150 pA restore device ties the gate to its copy.
     - powerdown_current and wake_after_long_sleep rows (pd bench).
   * - DR34
     - The datasheet gave COL 1.2 pF, OUT 1.4 to 2.6 V, 305 awake clocks, and
       linearity and stress figures without their conditions.
     - low
     - Each statement narrowed to what the runs show.
     - datasheet sections 2, 3.1, 5.1, 8 and 13.
   * - DR35
     - On the drawn 3.7 pF bus the reset loop had not settled in four
       clocks; tt frames read 0.92 V.
     - high
     - Extracted bus on every bench; COL off VRST; second stage doubled,
       wider reset switch, six reset clocks.
     - frame, lin, csa, model rows.
   * - DR36
     - The datasheet counted the linear range from 10 nA; runs of shortest
       sleeps lose dim pixels, and a lit column fails frame_typical.
     - high
     - Both narrowed and written as failing.
     - datasheet sections 2, 3.2, 5.1, 12; pending list.
   * - DR37
     - Shortest-sleep wake-up and frame failures were the array stand-in's,
       which holds every other gate at 0.5 V.
     - medium
     - Withdrawn; only dim pixels with a cut-off column stay failing.
     - datasheet sections 1, 3.2, 5.1, 13; pending list.

5 Cases of a second reading of the plan
========================================

The cases below were found by reading the plan, without simulation. Each was
then run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Case
     - Failing case
     - Held
     - Outcome
   * - C1
     - The linearity bench swept time at 100 nA, so an injection error that
       depends on photocurrent drops out of the endpoint line.
     - yes
     - Swept in photocurrent (DR18). With 91 dB of amplifier gain the
       pixel node bends about 1.0 mV at slow_cold in high gain, not the
       6 mV that a 60 dB amplifier would give.
   * - C2
     - Detector biases below VREF cut dim pixels off and biases above it
       take bright pixels over range, and no bench showed either.
     - yes
     - Counted by the offset bench (DR15). The shared branch was resized
       (PR3), and 27 % of pixels are still cut off at 10 nA before trim.
       The count stays a stretch row.
   * - C3
     - Gates held through sleep wake up low after dark frames or a long
       sleep, and the loop lifts them slowly.
     - yes
     - The gates are parked high and lifted (DR14, PR4). Wake-up after dark
       frames and after 30 ms of sleep is shown at every corner.
   * - C4
     - A probe in one gate line misses the common mode of all four loops.
     - yes
     - Probes in all four lines (DR19).
   * - C5
     - VBP collapses in sleep and its column-long load is missing.
     - in part
     - VBP serves only the column amplifier and buffer, so it has no
       column-long load, and a series switch holds it through sleep (PR2).
       The missing column load was real for VPARK and VBN (DR14, DR26).
