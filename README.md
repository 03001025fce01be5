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
                                   0.238 pF / 0.952 pF feedback by GN    |
                                              | CSAOUT                   |
                                   piaq_colbuf: PMOS follower, 35 uA --> OUT (2 pF bus)
  IBIAS (1 uA) --> piaq_bias: VBN, VBP held in power-down, VPARK replica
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

RESULTS_TABLE

## 3 Setting up

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim and its Icarus support, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with pytest (and matplotlib for the plots), GNU make, and `signoff`, the sign-off command. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

One frame at the typical corner, with a PNG of its waveforms in doc/plots/frame_tt.png:

    make frame-plot

The tests and the whole sign-off, the command that CI runs:

    make check

`make tables` writes the gm/ID tables, `make sizes` prints every block's first-cut sizes from them, `make cosim` builds the sequencer for d_cosim, and `make bench BENCH=lin CORNER=slow_cold` runs one bench at one corner. `.ci/run` installs what is missing, builds everything from source and runs `make check` with an empty HOME.

## 4 Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE file for each block, and the quad and channel levels |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | one ngspice deck for each bench, and the shared detector, array and sequencer includes |
| sizing/ | the gm/ID sweep and one sizing script for each block |
| piaq/ | measurement code (waveforms, settling, wake-up, frame reads, INL) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest tests, written cases, and planted faults |
| doc/ | design review, design failures and plots |
