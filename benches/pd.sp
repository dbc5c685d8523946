* pd: supply current in power-down, iref and the sequencer included, reached by transient from the enabled state

.include fixture.inc
.include bias_nodeset.inc
.include logic.inc
.include ../build/rtl/wake_seq_gates.sp

* RF and LO ports terminated, no signal
rrf rf_in 0 50
rlo lo_in 0 50

* en falls at 20 ns as clk stops, and stays low when clk runs again, so the
* second window holds the sequencer's clock current as well.
ven en_src 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
ren en_src en 50

Xseq en clk rst_n seq_bias_en seq_clamp seq_ready dvdd 0 wake_seq_gates

* The run starts enabled and ready, so that no HBT sits at zero current in the
* operating point. Each flop's slave latch (net5 high, net2 low) is held
* there while the operating point is found.
.ic v(xseq.xreg_sync_first.net5)={dvdd} v(xseq.xreg_sync_first.net2)=0 v(xseq.xreg_bias_en.net5)={dvdd} v(xseq.xreg_bias_en.net2)=0 v(xseq.xreg_count_0.net5)={dvdd} v(xseq.xreg_count_0.net2)=0 v(xseq.xreg_count_1.net5)={dvdd} v(xseq.xreg_count_1.net2)=0 v(xseq.xreg_count_2.net5)={dvdd} v(xseq.xreg_count_2.net2)=0 v(xseq.xreg_released.net5)={dvdd} v(xseq.xreg_released.net2)=0 v(xseq.xreg_ready.net5)={dvdd} v(xseq.xreg_ready.net2)=0

* KLU's operating point failed at tt and 85 C on the whole block, where the
* default solver converges, so this deck keeps the default.
.options reltol=1e-4
.save i(vdd) i(vdvdd) i(viref) v(if_p) v(if_n) v(bias_en) v(seq_bias_en) v(seq_clamp)

.control
* The extracted block renumbers the bias bank's transistors, so each switch
* is found by its nets. A layout fault in the bank can rename those nets,
* and the supply current must still be measured, so a switch that is not
* found is left out and counted in probes_missing.
shell python3 $ROOT/benches/device_probes.py cells.spice switches.ngs xdut.xanalog --missing-ok iref_switch=xbias.xmiref_switch ref_pulldown=xbias.xmref_pulldown gate_pullup=xbias.xmgate_pullup lo_switch=xbias.xmlo_switch lo_pulldown=xbias.xmlo_pulldown ef_switch=xbias.xmef_switch ef_pulldown=xbias.xmef_pulldown divider_switch=xbias.xmdivider_switch
source switches.ngs
save $iref_switch_save $ref_pulldown_save $gate_pullup_save $lo_switch_save $lo_pulldown_save $ef_switch_save $ef_pulldown_save $divider_switch_save
tran 0.1n 500n 0 1n

* enabled state before en falls
meas tran bias_en_before avg v(bias_en) from=10n to=19n
let enabled_supply = -1e3*(i(vdd) + i(viref))
meas tran ienabled_ma avg enabled_supply from=10n to=19n

* clk stopped, then clk running with en low
meas tran iavdd_stopped avg i(vdd) from=200n to=300n
meas tran iref_stopped avg i(viref) from=200n to=300n
meas tran idvdd_stopped avg i(vdvdd) from=200n to=300n
meas tran iavdd_running avg i(vdd) from=400n to=500n
meas tran iref_running avg i(viref) from=400n to=500n
meas tran idvdd_running avg i(vdvdd) from=400n to=500n
let ipd_stopped_ua = -1e6*(iavdd_stopped + iref_stopped + idvdd_stopped)
let ipd_running_ua = -1e6*(iavdd_running + iref_running + idvdd_running)
let idvdd_running_ua = -1e6*idvdd_running
let ipd_ua = ipd_stopped_ua
if ipd_running_ua > ipd_ua
  let ipd_ua = ipd_running_ua
end
print ipd_stopped_ua ipd_running_ua idvdd_running_ua ipd_ua

* each power-down switch and pull-down of the bias bank
if $iref_switch_found
  let switch = $iref_switch
  meas tran switch_iref_switch_a avg switch from=400n to=500n
end
if $ref_pulldown_found
  let switch = $ref_pulldown
  meas tran switch_ref_pulldown_a avg switch from=400n to=500n
end
if $gate_pullup_found
  let switch = $gate_pullup
  meas tran switch_gate_pullup_a avg switch from=400n to=500n
end
if $lo_switch_found
  let switch = $lo_switch
  meas tran switch_lo_switch_a avg switch from=400n to=500n
end
if $lo_pulldown_found
  let switch = $lo_pulldown
  meas tran switch_lo_pulldown_a avg switch from=400n to=500n
end
if $ef_switch_found
  let switch = $ef_switch
  meas tran switch_ef_switch_a avg switch from=400n to=500n
end
if $ef_pulldown_found
  let switch = $ef_pulldown
  meas tran switch_ef_pulldown_a avg switch from=400n to=500n
end
if $divider_switch_found
  let switch = $divider_switch
  meas tran switch_divider_switch_a avg switch from=400n to=500n
end

* output state and sequencer outputs in power-down
meas tran if_p_pd avg v(if_p) from=400n to=500n
let if_difference = v(if_p) - v(if_n)
meas tran if_diff_pd avg if_difference from=400n to=500n
meas tran bias_en_pd max v(bias_en) from=400n to=500n
.endc
.end
