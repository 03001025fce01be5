=======================
PIAQ crossings record
=======================

1 Runs
======

The corners of the sign-off pair slow transistors with cold and a low
supply, and fast transistors with heat and a high supply. Each block's
shortest bench was also run once at the crossings that the specification's
ranges allow beside them. The runs were made by ``make crossings``
(crossings/run.py) on the tree of commit b9e46a7, with the drawn quad
extracted and the column amplifier, buffer and bias tree on the schematic.
The wake and pd benches were run again at every crossing, with the same
commands, on the tree of commit 9c24d4a, which adds the park level's restore
device and runs the pd bench over sequenced frames and 33 ms sleeps.
The csa and settle benches were run again at every crossing, with the same
commands, on the tree of commit 769f9a9, which carries the column's drawn
bus on COL and the column amplifier and reset timing mended for it (design
failure 1.33).
The passive corners come from crossings/piaq_passives.toml, which adds them
to the channel's configuration outside CI.

The crossings are named as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 10 20

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - S85L
     - slow
     - 85 C
     - 3.0 V
     - high value (wcs)
   * - F85L
     - fast
     - 85 C
     - 3.0 V
     - low value (bcs)
   * - S-40H
     - slow
     - -40 C
     - 3.6 V
     - high value (wcs)
   * - FWCS
     - fast
     - 85 C
     - 3.6 V
     - high value (wcs)
   * - SBCS
     - slow
     - -40 C
     - 3.0 V
     - low value (bcs)

2 Figures
=========

The table gives each bench's row figure at each crossing, with the worst
over the values that the row runs. Every binding row holds at every
crossing. The stretch row column_settling is missed at all five, as it is
at the corners, and stays listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 10

   * - Row (bench)
     - Limit
     - S85L
     - F85L
     - S-40H
     - FWCS
     - SBCS
   * - Injection efficiency (inj)
     - 0.97 min
     - 0.9928
     - 0.9908
     - 0.9936
     - 0.9929
     - 0.9917
   * - Loop phase margin, deg (loop)
     - 45 min
     - 77.3
     - 77.1
     - 73.0
     - 77.1
     - 73.0
   * - Column phase margin, deg (csa)
     - 45 min
     - 75.0
     - 72.6
     - 70.8
     - 72.2
     - 72.6
   * - Column settling, ns (settle)
     - 125 max, stretch
     - 183
     - 171
     - 245
     - 264
     - 125
   * - Wake-up, us (wake)
     - 3 max
     - 1.06
     - 1.05
     - 0.62
     - 1.03
     - 1.30
   * - Power-down current, nA (pd)
     - 20 max
     - 13.2
     - 14.0
     - 10.1
     - 15.1
     - 9.7
   * - Wake-up after the second 33 ms sleep, us (pd)
     - 3 max
     - 1.22
     - 1.31
     - 1.35
     - 1.39
     - 1.23

3 Notes
=======

The power-down current is highest at the fast and hot crossing with
high-value passives, 15.1 nA, as at the fast_hot corner where the
specification states the limit, and it is the same in both sleeps at every
crossing. VPARK is lowest with low-value passives at slow and cold, 2.01 V
at release after a 1 ms sleep, and wake-up is then slowest, 1.30 us. The
10 nA wake-up printed beside the row is 0.39 to 2.05 us. No block stopped
working at a crossing, so no case was added as a row.
