pd bench: supply current of the channel in power-down
* ============================================================================
* benches/pd.sp    Power-down current of quad, column and bias tree
* ============================================================================

.include $ROOT/ip/piaq_quad.sp
.include $ROOT/ip/piaq_channel.sp
.include $ROOT/benches/inc/detector.sp
.include $ROOT/benches/inc/array.sp

* ----------------------------------------------------------------------------
* Timing, s
* ----------------------------------------------------------------------------
* The run starts in reset with CRST high, so the operating point finds a DC
* path at every integration node and at the column bus. Then a hold, and
* sleep at the sequencer's levels from tsleep.
.param edge    = 2n
.param tclk    = 25n
.param tintend = 4u
.param tsleep  = 5u

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* VDD feeds only the channel. IBIAS and the detectors have their own sources.
Vdd     vdd       0  {vdd}
Vref    vref_src  0  1.2
Rref    vref_src  vref  1k
Vdetcom detcom    0  1.2
Vrst    vrst_src  0  2.7
Rrst    vrst_src  vrst  1k
Vcm     vcm_src   0  1.6
Rcm     vcm_src   vcm  1k
Ibias   0  ibias  1u

* ----------------------------------------------------------------------------
* Controls: reset, hold, then sleep
* ----------------------------------------------------------------------------
* PD_N falls one clock after PD rises, as the sequencer drives them.
Vpd     pd_src    0  PWL(0 0 {tsleep} 0 {tsleep + edge} {vctrl})
Vpd_n   pd_n_src  0  PWL(0 {vctrl} {tsleep + tclk} {vctrl} {tsleep + tclk + edge} 0)
Vrst_n  rst_n_src 0  PWL(0 0 {tsleep} 0 {tsleep + edge} {vctrl})
Vint    int_src   0  PWL(0 {vctrl} {tintend} {vctrl} {tintend + edge} 0)
Vint_n  int_n_src 0  PWL(0 0 {tintend} 0 {tintend + edge} {vctrl})
Vcrst   crst_src  0  PWL(0 {vctrl} {tsleep} {vctrl} {tsleep + edge} 0)
Vgn     gn_src    0  {vctrl}
Vlow    low_src   0  0
Rpd     pd_src    pd     1k
Rpd_n   pd_n_src  pd_n   1k
Rrst_n  rst_n_src rst_n  1k
Rint    int_src   int    1k
Rint_n  int_n_src int_n  1k
Rcrst   crst_src  crst   1k
Rgn     gn_src    gn     1k
Rgn_n   low_src   gn_n   1k
Rsel1   low_src   sel1   1k
Rsel2   low_src   sel2   1k
Rsel3   low_src   sel3   1k
Rsel4   low_src   sel4   1k

* ----------------------------------------------------------------------------
* Channel, detectors and array
* ----------------------------------------------------------------------------
* The column's other gates are dark, so VPARK recharges the most at sleep
* entry.
Xdut  vdd 0 ibias vref vrst vcm det1 det2 det3 det4 pd pd_n rst_n int int_n
+     sel1 sel2 sel3 sel4 gn gn_n crst out col vbn vpark piaq_channel
Xd1   det1 detcom piaq_detector iph=100n
Xd2   det2 detcom piaq_detector iph=100n
Xd3   det3 detcom piaq_detector iph=100n
Xd4   det4 detcom piaq_detector iph=100n
Xarr  vdd 0 col out vbn vpark pd pd_n vref piaq_array share=1
Xctl  vdd 0 vrst rst_n int int_n gn gn_n piaq_array_controls

.control
set num_threads=1
save i(vdd) i(vrst)

* The pass device of the park level recharges the column's gates after
* sleep entry and settles within about 2 ms, so the static current is
* taken over the fourth millisecond of sleep.
tran 10n 4.005m 0 1u

meas tran supply_active avg i(vdd) from=1u to=3.9u
meas tran supply_down avg i(vdd) from=3.005m to=4.005m
meas tran reset_down avg i(vrst) from=3.005m to=4.005m
meas tran charge_entry integ i(vdd) from=5u to=3.005m
let active_ua = -supply_active * 1e6
let down_na = -supply_down * 1e9
let vrst_down_na = -reset_down * 1e9
let recharge_pc = (supply_down * 3m - charge_entry) * 1e12
echo "active_ua = $&active_ua"
echo "current_na = $&down_na"
echo "vrst_na = $&vrst_down_na"
echo "recharge_pc = $&recharge_pc"
.endc

.end
