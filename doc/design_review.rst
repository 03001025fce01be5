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

2 Findings
==========

The table gives each finding, its failing case, its severity, the fix and the
bench row or test that covers it. A cover marked pending is listed in
signoff/pending until it exists.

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
       rows at every corner; sequencer bench assertion (pending).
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
       model_agreement row (pending).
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
       inverter or control-driven PMOS sits on VDD.
     - frame bench at fast and hot prints the largest gate-to-channel voltage
       of any device.
   * - DR12
     - When INT and RST_N switch on one edge near dark at slow and cold, both
       switches conduct for about 0.2 ns and VRST feeds 0.1 to 0.2 fC into the
       integration node, 0.4 to 0.8 mV at high gain.
     - low
     - One clock with both switches off at the integrate-to-hold change.
     - inl row with the sequencer's edges; sequencer bench (pending).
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
