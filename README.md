# PIAQ

PIAQ is a quad-share buffered direct injection (QSBDI) pixel cell and its column channel for a duty-cycled snapshot infrared readout chip, in IHP SG13G2 on sg13_hv devices, from 3.0 to 3.6 V and -40 to 85 C. Four neighbouring pixels share one five-branch feedback amplifier, which holds each 100 kOhm, 100 nA detector at VREF through that pixel's injection transistor while the photocurrent integrates on a cap_cmim capacitor. A charge-sensitive column amplifier reads the four pixels in turn, a source follower drives the output bus, and a switched mirror bias tree powers the channel down between frames. A SystemVerilog sequencer runs the frame. Every block is hand-written ngspice SPICE on the kit's devices.

## 1 Block diagram

```
                 VREF   VRST          PD/PD_N RST_N INT/INT_N GN/GN_N SEL1..4 CRST
                   |      |                 from the sequencer, 0 to VCTRL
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

The channel (ip/piaq_channel.sp) has the ports below. Controls swing from 0 to VCTRL, the lower of VDD and 3.3 V, and GN high selects high gain in both the pixel and the column amplifier.

| Port | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| IBIAS | 1 uA into the pin | reference current, kept flowing in power-down |
| VREF, VRST, VCM | 1.2, 2.7, 1.6 V | detector bias, pixel reset level, column reference |
| DET1..DET4 | VREF | detector inputs |
| PD, PD_N, RST_N, INT, INT_N, SEL1..SEL4, GN, GN_N, CRST | 0 to VCTRL | controls from the sequencer through the array's drivers |
| OUT | 1.4 to 2.6 V | buffer output onto the 2 pF output bus |
| COL, VBN, VPARK | | column bus, tail bias and park level shared with the other quads of the column |

The quad takes VPARK and no VBP: it biases its own cascodes, so no column-long VBP line has to recover at wake, and VBP serves only the column amplifier and buffer.

## 2 Results

The table gives every row of the specification with its limit, the worst figure over the corners and samples that the row runs, where that figure was found, the netlist it came from and the run that made it. All figures in the table are from the schematic. The quad is drawn (section 5) and is signed off alone by signoff/quad.toml, but the channel runs still take its schematic. Rows not met stand in signoff/pending with their reasons, and stretch rows gate nothing. The table is written by doc/results_table.py from the run's spec table. The awake channel draws 89.6 uA from VDD at fast_hot in the reset state (pd bench, same run, schematic), which no row bounds.

| Row | Limit | Worst | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Injection efficiency, 100 nA, high gain | at least 0.97  | 0.99224 | fast_hot | schematic | met | CI run of commit b059357 |
| Detector-bias spread before trim, sigma | at most 4 mV | 2.1807 mV | tt, sigma of 30 samples | schematic | met | CI run of commit b059357 |
| Wake-up to 1 mV of final detector bias, 100 nA | at most 3 us | 1.2098 us | fast_hot | schematic | met | CI run of commit b059357 |
| Linear output range, both gains | at least 1.2 V | 1.0418 V | slow_cold gn=1 | schematic | missed | CI run of commit b059357 |
| INL over the linear range, both gains | at most 2.4 mV | 2.6168 mV | slow_cold gn=1 | schematic | missed | CI run of commit b059357 |
| Active quad power, detector and bench currents excluded | at most 17 uW | 11.008 uW | tt | schematic | met | CI run of commit b059357 |
| Power-down current of quad and column | at most 20 nA | 10.278 nA | fast_hot | schematic | met | CI run of commit b059357 |
| Integrated output, model against transistors | at most 1 % | not measured | - | none | not measured | CI run of commit b059357 |
| Shared amplifier DC gain | at least 46 dB | 91.231 dB | slow_cold | schematic | met | CI run of commit b059357 |
| Injection loop phase margin, 10 nA and 100 nA | at least 45 deg | 70.155 deg | slow_cold iph=1e-07 | schematic | met | CI run of commit b059357 |
| Column amplifier phase margin, both gains | at least 45 deg | 75.115 deg | fast_hot gn=1 | schematic | met | CI run of commit b059357 |
| Sequenced frame, output scaled to 100 nA, high gain | at least 0.95, at most 1.05 V | 1.0279 V | tt | schematic | met | CI run of commit b059357 |
| Sequenced frame over corners, output scaled to 100 nA | at least 0.85, at most 1.15 V | 1.1395 V | fast_hot | schematic | met | CI run of commit b059357 |
| Self-checking sequencer bench, failed checks | at most 0  | not measured | - | none | not measured | CI run of commit b059357 |
| Outputs unknown after reset in Icarus | at most 0  | not measured | - | none | not measured | CI run of commit b059357 |
| Sequencer setup slack, slow corner | at least 0 ns | not measured | - | none | not measured | CI run of commit b059357 |
| Sequencer hold slack, fast corner | at least 0 ns | not measured | - | none | not measured | CI run of commit b059357 |
| Sequencer routing violations | at most 0  | not measured | - | none | not measured | CI run of commit b059357 |
| Readout noise, estimate from .noise and kT/C | at most 300 uV | 3915.8 uV | fast_hot | schematic | missed (stretch) | CI run of commit b059357 |
| Column settling to 1 mV, both gains | at most 125 ns | 244.83 ns | slow_cold gn=1 | schematic | missed (stretch) | CI run of commit b059357 |

The frame of that run at tt is below (schematic): the loop comes up from power-up in the 10 us first wake, holds every detector within 0.8 mV of VREF through integration (0.07 mV after the first 0.5 us), and the four pixels (100, 90, 80 and 70 nA) read 1.022 to 1.028 V when scaled to 100 nA.

![Frame at tt](doc/plots/frame_tt.png)

CI (`.ci/run` on a clean clone with an empty HOME) took 156 s of wall time on 8 cores for commit b059357, of which the sign-off run took 133 s.

## 3 Setting up

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim and its Icarus support, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with pytest (and matplotlib for the plots), GNU make, and `signoff`, the sign-off command. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

One frame at the typical corner, with a PNG of its waveforms in doc/plots/frame_tt.png:

    make frame-plot

The tests and the whole sign-off, the command that CI runs:

    make check

`make layout` draws the quad into build/layout/piaq_quad.gds and redraws its picture, doc/plots/quad_layout.png. `make tables` writes the gm/ID tables, `make sizes` prints every block's first-cut sizes from them, `make cosim` builds the sequencer for d_cosim, and `make bench BENCH=lin CORNER=slow_cold` runs one bench at one corner. `.ci/run` installs what is missing, builds everything from source and runs `make check` with an empty HOME.

## 4 Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each block, and the quad and channel levels |
| layout/ | the quad's layout script, which places the kit's PCells and wires them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | one ngspice deck for each bench, and the shared detector, array and sequencer includes |
| sizing/ | the gm/ID sweep and one sizing script for each block |
| piaq/ | measurement code (waveforms, settling, wake-up, frame reads, INL) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest tests, written cases, and planted faults |
| doc/ | design review, design failures and plots |

## 5 Quad layout

The quad is drawn by layout/piaq_quad.py, which makes IHP's PCells (nmosHV, pmosHV, cmim, ptap1 and ntap1) one at a time in KLayout and places and wires them with gdstk. `make layout` writes build/layout/piaq_quad.gds, which is never committed, and the picture below. The quad measures 60 by 60 um.

The amplifier fills the middle band between the two pixel bands. Its eight NMOS input units, four for the shared branch and one for each pixel, sit in two rows of six with a dummy at each end. The eight PMOS mirror units repeat that pattern above them under the NWell, with the upper row turned round. In both arrays the shared branch's four units take the corners of the inner block, so their centroid is the centre of the array, and each pixel's unit sits next to the centre, point-symmetric to another pixel's (1 with 4, 2 with 3). A strip on the right holds one slice for each branch, with the NMOS cascode at the foot and the park switch, load switch and PMOS cascode in the NWell above it. One Metal3 column joins each slice's output to its pixel's gate line. The shared branch's cascodes are drawn with four and two fingers, and the tail device, its power-down switch and the cascode-bias leg stand in the strip's right column. Each pixel's injection device, gate compensation and switches take one corner of a pixel band, mirrored into the four corners, so the four injection devices are drawn alike. Sixteen 12.86 um cmim units cover the whole quad above the transistors, one integration unit and three gain units for each pixel, with the bottom plates on one Metal5 sheet at VSS and each top plate dropping through a TopVia1 island in the centre channel. The gain capacitor is therefore three units in parallel where the schematic has one 22.31 um square, with 0.3 % less area, and LVS merges the units. The pixel controls and supplies run as Metal4 lines across both pixel bands, and every port is labelled once in the top cell.

![Quad layout](doc/plots/quad_layout.png)

The table gives the figures of `signoff run signoff/quad.toml` on the drawn quad. Injection efficiency is simulated on Magic's extraction, with wiring capacitance only, and each corner prints the four pixels.

| Figure | Result |
|---|---|
| DRC, KLayout deck of the kit | no violation |
| LVS, Magic and netgen | 86 devices and 22 ports match |
| Area | 3600 um2 |
| Wiring capacitance | 676 fF in all, of which 10.6 to 10.7 fF on each integration node, 15.1 to 15.6 fF on each gain node, 26.4, 20.4, 25.2 and 18.7 fF on gate lines 1 to 4, 12.8, 17.6, 11.6 and 16.2 fF on detector inputs 1 to 4 |
| Injection efficiency, 100 nA, high gain | 0.99248 to 0.99256 at tt, 0.99360 to 0.99368 at slow_cold, 0.99084 to 0.99092 at fast_hot (schematic 0.99148 at fast_hot) |
| Planted fault, the Via2 of the detector risers left out | caught by LVS |

The wiring on the integration node is 4.3 % of the 0.25 pF integration unit, so the extracted quad's high-gain output will be about 4 % lower than the schematic's. The gate lines of the left pixels cross the quad on Metal4 to their slices and carry about 6 fF more than the right ones, against 0.2 pF of gate compensation. The integration nodes of neighbouring pixels couple by 0.6 fF where their top plates drop side by side, and neighbouring gate lines by 0.5 fF.

The steps take the wall-clock times below on the 8-core build host.

| Step | Time |
|---|---|
| `make layout`, GDS and picture | 2 s, of which the script 0.7 s |
| `signoff extract signoff/quad.toml` | 2 s |
| DRC | 8 s |
| LVS and extraction | 1.3 s each |
| Injection efficiency at three corners | 43 s |
| Planted fault | 3 s |
| `signoff run signoff/quad.toml`, whole | 47 s |

signoff/piaq.toml still simulates the schematic quad, as signoff/pending records.
