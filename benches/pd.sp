* pd: supply current in power-down, iref and the sequencer included, reached by transient from the enabled state

.include fixture.inc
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

.options reltol=1e-4 klu
.save i(vdd) i(vdvdd) i(viref) v(if_p) v(if_n) v(bias_en) v(seq_bias_en) v(seq_clamp)
.save @n.xdut.xanalog.xbias.xmiref_switch.nsg13_hv_nmos[ids] @n.xdut.xanalog.xbias.xmref_pulldown.nsg13_hv_nmos[ids] @n.xdut.xanalog.xbias.xmgate_pullup.nsg13_hv_pmos[ids] @n.xdut.xanalog.xbias.xmlo_switch.nsg13_hv_pmos[ids] @n.xdut.xanalog.xbias.xmlo_pulldown.nsg13_hv_nmos[ids] @n.xdut.xanalog.xbias.xmef_switch.nsg13_hv_pmos[ids] @n.xdut.xanalog.xbias.xmef_pulldown.nsg13_hv_nmos[ids] @n.xdut.xanalog.xbias.xmdivider_switch.nsg13_hv_pmos[ids]
.tran 0.1n 500n 0 1n

* enabled state before en falls
.meas tran bias_en_before avg v(bias_en) from=10n to=19n
.meas tran ienabled_ma avg par('-1e3*(i(vdd) + i(viref))') from=10n to=19n

* clk stopped, then clk running with en low
.meas tran iavdd_stopped avg i(vdd) from=200n to=300n
.meas tran iref_stopped avg i(viref) from=200n to=300n
.meas tran idvdd_stopped avg i(vdvdd) from=200n to=300n
.meas tran iavdd_running avg i(vdd) from=400n to=500n
.meas tran iref_running avg i(viref) from=400n to=500n
.meas tran idvdd_running avg i(vdvdd) from=400n to=500n
.meas tran ipd_stopped_ua param='-1e6*(iavdd_stopped + iref_stopped + idvdd_stopped)'
.meas tran ipd_running_ua param='-1e6*(iavdd_running + iref_running + idvdd_running)'
.meas tran idvdd_running_ua param='-1e6*idvdd_running'
.meas tran ipd_ua param='max(ipd_stopped_ua, ipd_running_ua)'

* each power-down switch and pull-down of the bias bank
.meas tran switch_iref_switch_a avg @n.xdut.xanalog.xbias.xmiref_switch.nsg13_hv_nmos[ids] from=400n to=500n
.meas tran switch_ref_pulldown_a avg @n.xdut.xanalog.xbias.xmref_pulldown.nsg13_hv_nmos[ids] from=400n to=500n
.meas tran switch_gate_pullup_a avg @n.xdut.xanalog.xbias.xmgate_pullup.nsg13_hv_pmos[ids] from=400n to=500n
.meas tran switch_lo_switch_a avg @n.xdut.xanalog.xbias.xmlo_switch.nsg13_hv_pmos[ids] from=400n to=500n
.meas tran switch_lo_pulldown_a avg @n.xdut.xanalog.xbias.xmlo_pulldown.nsg13_hv_nmos[ids] from=400n to=500n
.meas tran switch_ef_switch_a avg @n.xdut.xanalog.xbias.xmef_switch.nsg13_hv_pmos[ids] from=400n to=500n
.meas tran switch_ef_pulldown_a avg @n.xdut.xanalog.xbias.xmef_pulldown.nsg13_hv_nmos[ids] from=400n to=500n
.meas tran switch_divider_switch_a avg @n.xdut.xanalog.xbias.xmdivider_switch.nsg13_hv_pmos[ids] from=400n to=500n

* output state and sequencer outputs in power-down
.meas tran if_p_pd avg v(if_p) from=400n to=500n
.meas tran if_diff_pd avg par('v(if_p) - v(if_n)') from=400n to=500n
.meas tran bias_en_pd max v(bias_en) from=400n to=500n
.end
