* ============================================================================
* benches/inc/sequencer.sp    Sequencer in d_cosim driving the channel controls
* ============================================================================

* The logic runs in Icarus inside d_cosim from build/rtl/piaq_cosim.vvp,
* which `make cosim` builds from rtl/. Place one instance per run only,
* because Icarus starts once in a process.
*
* Clock, reset, start, gain and the integration count are made inside from
* the parameters below, so a bench needs one line and a sweep changes count.
*
*   count    integration time in clocks of 25 ns, 1 to 4095
*   gain     1 selects high gain, sampled at each start
*   tstart   time of the first start pulse
*   tperiod  start period, 1 s by default so that a run holds one frame
*   pause_from, pause_to
*            the clock stops over this span, which must lie in a sleep
*   pause2_from, pause2_to, pause3_from
*            a second span, which must also lie in a sleep, and a last stop
*            from which the clock stays off
*
* Rising clock edges are at 12.5 ns + k * 25 ns and reset is released at
* 105 ns. The channel then wakes for 10 us to set the park level and sleeps,
* and a start is taken only after 10 us of sleep, so the first start must
* come after 20.1 us. Each start pulse is 100 ns long. A start at a multiple
* of 25 ns lands halfway between edges, and PD falls 87.5 ns after it. PD
* rises again count + 525 clocks later in the first frame after reset and
* count + 245 clocks later in the others, and PD_N falls one clock after PD
* rises. A start during a frame or the first 10 us of a sleep is ignored, so
* tperiod may be shorter than a frame.
*
* Every clock edge through the bridge is a breakpoint of the analog solver,
* and a long sleep spent most of a frame bench's time points on them. The
* sleep state only waits for a start, so a bench may pause the clock there.
* A clock stopped just after a start holds the wake state for as long as a
* bench needs to watch the loop settle.
* A digital oscillator was tried instead and made Icarus report time
* reversals whenever the analog solver rejected a step.
*
* The outputs model the row drivers, 0 to vctrl with 2 ns edges through
* 1 kOhm, and hold the sleep levels from the operating point on.

.subckt piaq_sequencer_drive PD PD_N RST_N INT INT_N SEL1 SEL2 SEL3 SEL4 GN GN_N CRST
+ count=100 gain=1 tstart=1u tperiod=1 pause_from=1 pause_to=1
+ pause2_from=2 pause2_to=2 pause3_from=3

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Each span of the clock is its own pulse train, in series.
.param pulses_before = {floor((pause_from - 12.5n) / 25n) + 1}
.param restart = {12.5n + 25n * ceil((pause_to - 12.5n) / 25n)}
.param pulses_between = {floor((pause2_from - restart) / 25n) + 1}
.param restart2 = {12.5n + 25n * ceil((pause2_to - 12.5n) / 25n)}
.param pulses_after = {floor((pause3_from - restart2) / 25n) + 1}
Vclk    clk      clk_2     PULSE(0 1 12.5n 50p 50p 12.45n 25n {pulses_before})
Vclk2   clk_2    clk_3     PULSE(0 1 {restart} 50p 50p 12.45n 25n {pulses_between})
Vclk3   clk_3    0         PULSE(0 1 {restart2} 50p 50p 12.45n 25n {pulses_after})
Vreset  reset_n  0  PWL(0 0 105n 0 105.05n 1)
Vstart  start    0  PULSE(0 1 {tstart} 50p 50p 100n {tperiod})
Vgain   gain     0  {gain}

.func count_bit(k) {floor(count / 2**k) - 2 * floor(count / 2**(k + 1))}
Vcount11  count11  0  {count_bit(11)}
Vcount10  count10  0  {count_bit(10)}
Vcount9   count9   0  {count_bit(9)}
Vcount8   count8   0  {count_bit(8)}
Vcount7   count7   0  {count_bit(7)}
Vcount6   count6   0  {count_bit(6)}
Vcount5   count5   0  {count_bit(5)}
Vcount4   count4   0  {count_bit(4)}
Vcount3   count3   0  {count_bit(3)}
Vcount2   count2   0  {count_bit(2)}
Vcount1   count1   0  {count_bit(1)}
Vcount0   count0   0  {count_bit(0)}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* Equal thresholds, so that Icarus never sees an unknown clock mid-edge.
Astimulus [clk reset_n start gain count11 count10 count9 count8 count7 count6
+          count5 count4 count3 count2 count1 count0]
+         [d_clk d_reset_n d_start d_gain d_count11 d_count10 d_count9 d_count8
+          d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+         sequencer_in
.model sequencer_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)

Asequencer [d_clk d_reset_n d_start d_gain d_count11 d_count10 d_count9 d_count8
+           d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+          [d_pd_inverted d_pd_n d_rst_n_inverted d_int d_int_n_inverted
+           d_sel1 d_sel2 d_sel3 d_sel4 d_gn d_gn_n_inverted d_crst]
+          sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/piaq_cosim.vvp"] delay=100p

* The wrapper sends PD, RST_N, INT_N and GN_N inverted, because d_cosim
* starts every output at zero and these four are high in sleep.
Apd     d_pd_inverted     d_pd     sequencer_invert
Arst_n  d_rst_n_inverted  d_rst_n  sequencer_invert
Aint_n  d_int_n_inverted  d_int_n  sequencer_invert
Agn_n   d_gn_n_inverted   d_gn_n   sequencer_invert
.model sequencer_invert d_inverter(rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------

Adriver [d_pd d_pd_n d_rst_n d_int d_int_n d_sel1 d_sel2 d_sel3 d_sel4 d_gn d_gn_n d_crst]
+       [a_pd a_pd_n a_rst_n a_int a_int_n a_sel1 a_sel2 a_sel3 a_sel4 a_gn a_gn_n a_crst]
+       sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vctrl} out_undef={vctrl / 2} t_rise=2n t_fall=2n)

Rpd     a_pd     PD     1k
Rpd_n   a_pd_n   PD_N   1k
Rrst_n  a_rst_n  RST_N  1k
Rint    a_int    INT    1k
Rint_n  a_int_n  INT_N  1k
Rsel1   a_sel1   SEL1   1k
Rsel2   a_sel2   SEL2   1k
Rsel3   a_sel3   SEL3   1k
Rsel4   a_sel4   SEL4   1k
Rgn     a_gn     GN     1k
Rgn_n   a_gn_n   GN_N   1k
Rcrst   a_crst   CRST   1k

.ends piaq_sequencer_drive
