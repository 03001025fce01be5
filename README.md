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
  VRST ----------> piaq_refcap: 20 pF cap_cmim at the column foot
```

The datasheet, doc/datasheet.rst, gives the ports, operating conditions, frame timing, every figure with its source and run, the main curves, the model, the sub-array's fixed pattern, the power at a stated frame rate, the layout and what changed from the published cell.

## 2 Results

The table gives every row of the specification and every project row with its limit, the worst figure over the corners and samples that the row runs, where that figure was found, its source and the run that made it. Every bench that holds the quad simulates the drawn quad's extraction and the extracted reset-level decoupling, with the column amplifier, buffer and bias tree on the schematic. Every bench carries the column's other 71 quads on COL as the drawn quad's extraction gives them, 2.9 pF with their select devices and line resistance, and the column's own benches read one schematic pixel on that bus. The table is written by doc/results_table.py from the run's spec table. In that run signoff/piaq.toml ended SIGNOFF OPEN, with only the device-stress row failing and listed in signoff/pending, and signoff/quad.toml ended SIGNOFF PASS. Stretch rows gate nothing.

| Row | Limit | Worst | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|
| Injection efficiency, 100 nA, high gain | at least 0.97 | 0.99084 | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Detector-bias spread before trim, sigma | at most 4 mV | 1.3107 mV | tt, sigma of 30 samples | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Wake-up to 1 mV of final detector bias, 100 nA | at most 3 us | 0.9834 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Linear output range, both gains | at least 1.2 V | 1.2856 V | slow_cold gn=0 | extracted quad, schematic column and bias, from a DC start | met | CI run of commit 769f9a9 |
| INL over the linear range, both gains | at most 2.4 mV | 0.9401 mV | slow_cold gn=1 | extracted quad, schematic column and bias, from a DC start | met | CI run of commit 769f9a9 |
| Active quad power, detector and bench currents excluded | at most 17 uW | 13.687 uW | tt | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Power-down current of quad and column | at most 20 nA | 15.149 nA | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Integrated output, model against transistors | at most 1 % | 0.19235 % | fast_hot | model against the extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Shared amplifier DC gain | at least 46 dB | 92.184 dB | slow_cold | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Injection loop phase margin, 10 nA and 100 nA | at least 45 deg | 73.006 deg | slow_cold iph=1e-07 | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Column amplifier phase margin, both gains | at least 45 deg | 67.059 deg | fast_hot gn=0 | schematic column, bus from the quad's extraction | met | CI run of commit 769f9a9 |
| Sequenced frame, output scaled to 100 nA, high gain | at least 0.95, at most 1.05 V | 0.98402 V | tt | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Sequenced frame over corners, output scaled to 100 nA | at least 0.85, at most 1.15 V | 0.89495 V | slow_cold | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Self-checking sequencer bench, failed checks | at most 0 | 0 | tt | RTL in Icarus | met | CI run of commit 769f9a9 |
| Outputs unknown after reset in Icarus | at most 0 | 0 | tt | RTL in Icarus | met | CI run of commit 769f9a9 |
| Sequencer setup slack, slow corner | at least 0 ns | 18.482 ns | tt | routed sequencer, OpenROAD | met | CI run of commit 769f9a9 |
| Sequencer hold slack, fast corner | at least 0 ns | 0.0895 ns | tt | routed sequencer, OpenROAD | met | CI run of commit 769f9a9 |
| Sequencer routing violations | at most 0 | 0 | tt | routed sequencer, OpenROAD | met | CI run of commit 769f9a9 |
| Readout noise, estimate from .noise and kT/C | at most 300 uV | 3099.4 uV | fast_hot | extracted quad, schematic column and bias | missed (stretch) | CI run of commit 769f9a9 |
| Column settling to 1 mV, both gains | at most 125 ns | 281.09 ns | fast_hot gn=1 | schematic column, bus from the quad's extraction | missed (stretch) | CI run of commit 769f9a9 |
| Share of pixels cut off at 10 nA, before trim | at most 0 | 0.28333 | tt, mean of 30 samples | extracted quad, schematic column and bias | missed (stretch) | CI run of commit 769f9a9 |
| Share of pixels past 1.2 V at 100 nA, before trim | at most 0 | 0 | tt, mean of 30 samples | extracted quad, schematic column and bias | met (stretch) | CI run of commit 769f9a9 |
| VDD less the largest voltage across two terminals of any device | at least 0 mV | -20.05 mV | fast_hot | extracted quad, schematic column and bias | missed | CI run of commit 769f9a9 |
| Wake-up into 100 nA after dark frames, one pixel cut off, column half dark | at most 3 us | 0.9975 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Wake-up into 100 nA after a 480 nA low-gain frame, column bright | at most 3 us | 0.9714 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Wake-up after two frames and 33 ms sleeps, 100 nA, column dark | at most 3 us | 1.3848 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |
| Wake-up after the sequencer's shortest sleep of 10 us, 100 nA, column dark | at most 3 us | 1.3555 us | fast_hot | extracted quad, schematic column and bias | met | CI run of commit 769f9a9 |

The rows left open are in signoff/pending, each with its best figure and the attempts, recorded in the design failures record (doc/failures.rst), that show it out of reach: the device-stress row (15 to 20 mV past VDD for nanoseconds, when the column amplifier's output steps couple into GN held at VDD through its 1 kOhm row driver, in benches that leave out the coupling between the column's control lines, with which the excursion is far larger), and the stretch rows for noise (the amplifier's noise across the 100 kOhm detector), settling and the pixels cut off before trim. The model, with its parameters and the 30 mismatch samples from the extracted quad at tt, predicts that 21 % of a 192 by 144 sub-array's pixels are cut off at 10 nA before trim, and that a detector common returned 1 mV below VREF cuts that to 5 % for a 0.1 V pedestal (sub-array record, doc/subarray.rst, from `make subarray` on commit 170e4a1).

Two cases outside the benches' conditions fail and stand in signoff/pending too, with no fix yet (hand-run copies of the frame bench on commit 47c640c, extracted quad and schematic column). In frames at the sequencer's shortest sleep with the column's other pixels dark and cut off, dim pixels lose signal and no 1.2 V span in high gain at slow_cold meets the 2.4 mV INL limit (datasheet section 5.1). These runs take the column's other pixels from the array include's stand-in, which holds all of their gates at 0.5 V through each wake and so overstates the fall of the park level; their falling wake-up and frame figures over twenty such frames are the stand-in's and do not show that the wake-up row or frame_typical fails (datasheet section 3.2). With the column's other pixels lit, the pixel reset's recharge of their nodes through VRST's source leaves the reset-level reads low, and the tt frame reads 0.934 to 0.963 V against 0.95 to 1.05 V (datasheet section 12). The benches' column is dark on VRST, and their wake rows follow a single shortest sleep.

The judged frame of that run at tt is below. It follows 104 us of sleep and a 3 us wake, and the four pixels (100, 90, 80 and 70 nA) read 0.984 to 0.986 V scaled to 100 nA.

![Frame at tt](doc/plots/frame_tt.png)

CI (`.ci/run` on a clean clone with an empty HOME) took 34 minutes of wall time on 8 cores for commit 769f9a9, while a second clone ran `make frame-plot` beside it.

## 3 Setting up

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim and its Icarus support, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with IHP's PCell library, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with its venv module, GNU make, and `signoff`, the sign-off command. Both commands below first build a virtual environment in build/venv from requirements.txt, which pins pytest, matplotlib, gdstk, klayout and numpy, so they run on a fresh machine with an empty HOME. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

One frame at the typical corner, with a PNG of its waveforms in doc/plots/frame_tt.png:

    make frame-plot

The tests and the whole sign-off, the command that CI runs:

    make check

`make layout` draws the quad and the reset-level decoupling into build/layout/ and redraws the quad's picture, doc/plots/quad_layout.png. `make tables` writes the gm/ID tables, `make sizes` prints every block's first-cut sizes from them, `make cosim` builds the sequencer for d_cosim, and `make bench BENCH=lin CORNER=slow_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, for the record in doc/crossings.rst. `make plots` reruns the lin, wake and loop benches and redraws the datasheet's curves, `make subarray` writes the sub-array record (doc/subarray.rst) and its histogram, and `make seq` and `make flow` run the sequencer's testbench and its OpenROAD flow by hand. `.ci/run` installs the Debian packages that the build uses (make, patch, rsync) and runs `make check`.

## 4 Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each block, and the quad and channel levels |
| layout/ | the quad's layout script, which places the kit's PCells and wires them |
| rtl/ | the sequencer and its d_cosim wrapper |
| verif/ | the sequencer's self-checking testbench, its reference model and its reset test |
| flow/ | configuration and timing script of the sequencer's OpenROAD flow |
| benches/ | one ngspice deck for each bench, the model's block decks, and the shared detector, array and sequencer includes |
| sizing/ | the gm/ID sweep and one sizing script for each block |
| piaq/ | the model, the sub-array script, measurement code (waveforms, rawfiles, settling, wake-up, frame reads, INL, device stress, curves) and the command benches (loop, model, seq, flow) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest tests, written cases, and planted faults |
| crossings/ | the crossings runner and its configuration with the passive corners |
| doc/ | datasheet, design review, design failures, crossings and sub-array records, plots and their generators |

