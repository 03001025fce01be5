# PIAQ

PIAQ is a quad-share buffered direct injection (QSBDI) pixel cell and its column channel for a duty-cycled snapshot infrared readout chip, in IHP SG13G2 on sg13_hv devices, from 3.0 to 3.6 V and -40 to 85 C. Four neighbouring pixels share one five-branch feedback amplifier, which holds each 100 kOhm, 100 nA detector at VREF through that pixel's injection transistor while the photocurrent integrates on a cap_cmim capacitor. A charge-sensitive column amplifier reads the four pixels in turn, a source follower drives the output bus, and a switched mirror bias tree powers the channel down between frames. A SystemVerilog sequencer runs the frame. Every block is hand-written ngspice SPICE on the kit's devices.

## 1 Block diagram

```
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
```

The channel (ip/piaq_channel.sp) has the ports below. Controls swing from 0 to VCTRL, which equals VDD, since the array's row drivers run from VDD, and GN high selects high gain in both the pixel and the column amplifier.

| Port | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| IBIAS | 1 uA into the pin | reference current, kept flowing in power-down |
| VREF, VRST, VCM | 1.2, 2.7, 1.6 V | detector bias, pixel reset level, column reference |
| DET1..DET4 | VREF | detector inputs |
| PD, PD_N, RST_N, INT, INT_N, SEL1..SEL4, GN, GN_N, CRST | 0 to VCTRL | controls from the sequencer through the array's drivers |
| OUT | 1.4 to 2.6 V | buffer output onto the 2 pF output bus |
| COL, VBN, VPARK | | column bus, tail bias and park level shared with the other quads of the column |

The quad takes VPARK and no VBP. It biases its own cascodes, so no column-long VBP line has to recover at wake, and VBP serves only the column amplifier and buffer.

In sleep every injection gate of the column is parked on VPARK, above the gate of the brightest pixel in either gain, so each loop slews its gate down at wake, which is its fast direction. The bias tree holds VPARK with a replica at the density of an injection device at about 680 nA, fed by a PMOS pass device. While the channel is awake the pass gate is tied to a copy of the pass device. In sleep it floats on 0.5 pF to VPARK, so when the column's dark gates pull the line down at sleep entry the pass device lifts it back, with about 80 uA, to the level it left. The tail switches of the quad sit above their tail devices, whose gate charge then stays in place through sleep.

## 2 Operation

The sequencer runs from a 40 MHz clock, and its state times are counts of that clock. The table gives each state's duration and the controls that are active in it. PD_N, INT_N and GN_N are the complements of PD, INT and GN, except that PD_N falls one clock after PD rises at each entry into sleep, so that the park level's pass gate is released before the park switches close.

| State | Duration | Active controls |
|---|---|---|
| Park | 10 us, once after reset | RST_N |
| Sleep | at least 10 us, then until start | PD |
| Wake | 3 us, 10 us in the first frame after reset | RST_N |
| Reset | 0.5 us | RST_N, INT |
| Integrate | 2.5 us, set by a count | INT |
| Gap | 25 ns | none |
| Hold | 0.1 us | RST_N |
| Read signal, each pixel | 250 ns | RST_N, a CRST pulse, then SEL of that pixel |
| Pixel reset | 0.5 us | RST_N, INT |
| Read reset level, each pixel | 250 ns | RST_N, a CRST pulse, then SEL of that pixel |

A start is taken only after 10 us of sleep, and a start during a frame or an earlier part of the sleep is ignored. The 10 us gives the park level time to lift a dark column's gates. The Park state after reset sets the pass gate of the park level from its copy before the first sleep. A pixel's output is its signal read minus its reset-level read.

## 3 Results

The table gives every row of the specification and every project row with its limit, the worst figure over the corners and samples that the row runs, where that figure was found, the netlist it came from and the run that made it. Every bench that holds the quad simulates the drawn quad's extraction (section 4), with the column amplifier, buffer and bias tree on the schematic. The column's own benches load the bus with one schematic pixel. Rows not met stand in signoff/pending with their reasons, and stretch rows gate nothing. The table is written by doc/results_table.py from the run's spec table. The model, the sequencer's bench and flow and the datasheet are not built yet, so their rows are not measured.

| Row | Limit | Worst | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Injection efficiency, 100 nA, high gain | at least 0.97  | 0.99084 | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Detector-bias spread before trim, sigma | at most 4 mV | 1.4524 mV | tt, sigma of 30 samples | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Wake-up to 1 mV of final detector bias, 100 nA | at most 3 us | 0.9628 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Linear output range, both gains | at least 1.2 V | 1.2866 V | slow_cold gn=0 | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| INL over the linear range, both gains | at most 2.4 mV | 0.9909 mV | slow_cold gn=1 | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Active quad power, detector and bench currents excluded | at most 17 uW | 13.687 uW | tt | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Power-down current of quad and column | at most 20 nA | 12.452 nA | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Integrated output, model against transistors | at most 1 % | not measured | - | none | not measured | CI run of commit 8a6e3f3 |
| Shared amplifier DC gain | at least 46 dB | 92.184 dB | slow_cold | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Injection loop phase margin, 10 nA and 100 nA | at least 45 deg | 73.004 deg | slow_cold iph=1e-07 | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Column amplifier phase margin, both gains | at least 45 deg | 59.867 deg | fast_hot gn=1 | schematic column | met | CI run of commit 8a6e3f3 |
| Sequenced frame, output scaled to 100 nA, high gain | at least 0.95, at most 1.05 V | 0.97872 V | tt | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Sequenced frame over corners, output scaled to 100 nA | at least 0.85, at most 1.15 V | 0.88893 V | slow_cold | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Self-checking sequencer bench, failed checks | at most 0  | not measured | - | none | not measured | CI run of commit 8a6e3f3 |
| Outputs unknown after reset in Icarus | at most 0  | not measured | - | none | not measured | CI run of commit 8a6e3f3 |
| Sequencer setup slack, slow corner | at least 0 ns | not measured | - | none | not measured | CI run of commit 8a6e3f3 |
| Sequencer hold slack, fast corner | at least 0 ns | not measured | - | none | not measured | CI run of commit 8a6e3f3 |
| Sequencer routing violations | at most 0  | not measured | - | none | not measured | CI run of commit 8a6e3f3 |
| Readout noise, estimate from .noise and kT/C | at most 300 uV | 3099.4 uV | fast_hot | extracted quad, schematic column and bias | missed (stretch) | CI run of commit 8a6e3f3 |
| Column settling to 1 mV, both gains | at most 125 ns | 159.31 ns | fast_hot gn=1 | schematic column | missed (stretch) | CI run of commit 8a6e3f3 |
| Share of pixels cut off at 10 nA, before trim | at most 0  | 0.26667 | tt, mean of 30 samples | extracted quad, schematic column and bias | missed (stretch) | CI run of commit 8a6e3f3 |
| Share of pixels past 1.2 V at 100 nA, before trim | at most 0  | 0.0083333 | tt, mean of 30 samples | extracted quad, schematic column and bias | missed (stretch) | CI run of commit 8a6e3f3 |
| VDD less the largest voltage across two terminals of any device | at least 0 mV | -45.28 mV | slow_cold | extracted quad, schematic column and bias | missed | CI run of commit 8a6e3f3 |
| Wake-up into 100 nA after dark frames, one pixel cut off, column half dark | at most 3 us | 0.9426 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Wake-up into 100 nA after a 480 nA low-gain frame, column bright | at most 3 us | 0.9589 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Wake-up after a 30 ms sleep, 100 nA, column dark | at most 3 us | 1.2607 us | slow_cold | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |
| Wake-up after the sequencer's shortest sleep of 10 us, 100 nA, column dark | at most 3 us | 2.1093 us | slow_cold | extracted quad, schematic column and bias | met | CI run of commit 8a6e3f3 |

The drawn quad alone (signoff/quad.toml) was signed off in the same run with SIGNOFF PASS: no DRC violation, LVS matched, and injection efficiency of 0.99244 to 0.99256 at tt, 0.99360 to 0.99372 at slow_cold and 0.99084 to 0.99096 at fast_hot on the extraction. The awake channel draws 90.6 uA from VDD at fast_hot in the reset state (pd bench, same run), which no row bounds.

The device-stress row is missed by 33 to 45 mV. The largest voltage across a device exceeds VDD only for nanoseconds, when capacitive kicks carry the column amplifier's output past VDD at sleep entry and GN, GN_N and INT_N past the rails through the benches' 1 kOhm row drivers. The bias spread row takes pixel 1 of each sample, and over all 120 pixels of the 30 samples the spread is 1.33 mV in the same run. Before trim, 32 of those 120 pixels are cut off at 10 nA and 1 passes 1.2 V at 100 nA.

The judged frame of that run at tt is below (extracted quad). It follows 104 us of sleep and a 3 us wake. The gates come out of sleep above their working level, so every detector rises a few millivolts at release and settles within about 1 us, and the four pixels (100, 90, 80 and 70 nA) read 0.979 to 0.987 V scaled to 100 nA. The first frame after power-up, printed beside it, read 0.984 to 0.991 V.

![Frame at tt](doc/plots/frame_tt.png)

CI (`.ci/run` on a clean clone with an empty HOME) took 800 s of wall time on 8 cores for commit 8a6e3f3.

## 4 Quad layout

The quad is drawn by layout/piaq_quad.py, which makes IHP's PCells (nmosHV, pmosHV, cmim, ptap1 and ntap1) one at a time in KLayout and places and wires them with gdstk. `make layout` writes build/layout/piaq_quad.gds, which is never committed, and the picture below. The quad measures 60 by 60 um.

The amplifier fills the middle band between the two pixel bands. Its eight NMOS input units, four for the shared branch and one for each pixel, sit in two rows of six with a dummy at each end. The eight PMOS mirror units repeat that pattern above them under the NWell, with the upper row turned round. In both arrays the shared branch's four units take the corners of the inner block, so their centroid is the centre of the array, and each pixel's unit sits next to the centre, point-symmetric to another pixel's (1 with 4, 2 with 3). A strip on the right holds one slice for each branch, with the NMOS cascode at the foot and the park switch, load switch and PMOS cascode in the NWell above it. One Metal3 column joins each slice's output to its pixel's gate line. The shared branch's cascodes are drawn with four and two fingers, and the tail device, its power-down switch and the cascode-bias leg stand in the strip's right column. Each pixel's injection device, gate compensation and switches take one corner of a pixel band, mirrored into the four corners, so the four injection devices are drawn alike. Sixteen 12.86 um cmim units cover the whole quad above the transistors, one integration unit and three gain units for each pixel, with the bottom plates on one Metal5 sheet at VSS and each top plate dropping through a TopVia1 island in the centre channel. The gain capacitor is therefore three units in parallel where the schematic has one 22.31 um square, with 0.3 % less area, and LVS merges the units. The pixel controls and supplies run as Metal4 lines across both pixel bands, and every port is labelled once in the top cell.

![Quad layout](doc/plots/quad_layout.png)

The table gives the figures of `signoff run signoff/quad.toml` on the drawn quad, in the CI run of commit 8a6e3f3. Injection efficiency is simulated on Magic's extraction, with wiring capacitance only, and each corner prints the four pixels.

| Figure | Result |
|---|---|
| DRC, KLayout deck of the kit | no violation |
| LVS, Magic and netgen | 86 devices and 22 ports match |
| Area | 3600 um2 |
| Wiring capacitance | 676 fF in all, of which 10.6 to 10.7 fF on each integration node, 15.1 to 15.6 fF on each gain node, 26.4, 20.4, 25.2 and 18.7 fF on gate lines 1 to 4, 12.8, 17.6, 11.6 and 16.2 fF on detector inputs 1 to 4 |
| Injection efficiency, 100 nA, high gain | 0.99244 to 0.99256 at tt, 0.99360 to 0.99372 at slow_cold, 0.99084 to 0.99096 at fast_hot |
| Planted fault, the Via2 of the detector risers left out | caught by LVS |

The wiring on the integration node is 4.3 % of the 0.25 pF integration unit. It lowers the pixel's swing by as much, but the column amplifier reads the node's charge, so the frame output does not follow it. The gate lines of the left pixels cross the quad on Metal4 to their slices and carry about 6 fF more than the right ones, against 0.2 pF of gate compensation. The integration nodes of neighbouring pixels couple by 0.6 fF where their top plates drop side by side, and neighbouring gate lines by 0.5 fF.

The steps took the wall-clock times below on the 8-core build host, in the runs of the layout's commit 6427388.

| Step | Time |
|---|---|
| `make layout`, GDS and picture | 2 s, of which the script 0.7 s |
| `signoff extract signoff/quad.toml` | 2 s |
| DRC | 8 s |
| LVS and extraction | 1.3 s each |
| Injection efficiency at three corners | 43 s |
| Planted fault | 3 s |
| `signoff run signoff/quad.toml`, whole | 47 s |

The channel's configuration, signoff/piaq.toml, lists the drawn quad as a leaf cell, so every channel bench that holds the quad simulates this extraction.

## 5 Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the corners do not cover: slow process at 85 C and 3.0 V, fast process at 85 C and 3.0 V, slow process at -40 C and 3.6 V, and the passives' corners against the transistors'. The figures and the run that made them are in the crossings record, doc/crossings.rst.

## 6 Setting up

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim and its Icarus support, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with IHP's PCell library, Python 3.11 with its venv module, GNU make, and `signoff`, the sign-off command. Both commands below first build a virtual environment in build/venv from requirements.txt, which pins pytest, matplotlib, gdstk, klayout and numpy, so they run on a fresh machine with an empty HOME. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

One frame at the typical corner, with a PNG of its waveforms in doc/plots/frame_tt.png:

    make frame-plot

The tests and the whole sign-off, the command that CI runs:

    make check

`make layout` draws the quad into build/layout/piaq_quad.gds and redraws its picture, doc/plots/quad_layout.png. `make tables` writes the gm/ID tables, `make sizes` prints every block's first-cut sizes from them, `make cosim` builds the sequencer for d_cosim, and `make bench BENCH=lin CORNER=slow_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the crossings of section 5, outside CI. `.ci/run` installs the Debian packages that the build uses (make, patch, rsync) and runs `make check`.

## 7 Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each block, and the quad and channel levels |
| layout/ | the quad's layout script, which places the kit's PCells and wires them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | one ngspice deck for each bench, and the shared detector, array and sequencer includes |
| sizing/ | the gm/ID sweep and one sizing script for each block |
| piaq/ | measurement code (waveforms, rawfiles, settling, wake-up, frame reads, INL, device stress) and the loop bench's command |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest tests, written cases, and planted faults |
| crossings/ | the crossings runner and its configuration with the passive corners |
| doc/ | design review, design failures, crossings record, plots and their generators |

