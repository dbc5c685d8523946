* wake: enable edge to ready and branch settling, LO and RF off, sequencer in the loop through d_cosim

.include fixture.inc
.include logic.inc
.include bias_nodeset.inc

rrf rf_in 0 50
rlo lo_in 0 50

* en falls at 20 ns as clk stops, and the macro sits in power-down until clk
* restarts at 300 ns. en rises 0.3 ns after that clk edge, the worst phase,
* since the clock gate then waits a whole cycle.
ven en_src 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0 300.3n 0 300.4n {dvdd})
ren en_src en 50

* sequencer
* bias_en and ready leave the model inverted, and their bridge inverts back.
* clamp_released=1 holds the macro's clamp input low for a wake without the
* clamp (--at clamp_released=1), and clamp_command still carries the
* sequencer's clamp output for the timing.
.param clamp_released=0
abridge_in [en clk rst_n] [en_digital clk_digital rst_n_digital] seq_in
aseq [en_digital clk_digital rst_n_digital] [bias_en_low clamp_digital ready_low] seq_model
abridge_low [bias_en_low ready_low] [seq_bias_en seq_ready] seq_out_inverted
abridge_clamp [clamp_digital] [seq_clamp] seq_clamp_out
abridge_command [clamp_digital] [clamp_command] seq_out
.model seq_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model seq_model d_cosim simulation="$ROOT/build/rtl/wake_seq_cosim.so" delay=300p
.model seq_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p
.model seq_clamp_out dac_bridge out_low=0 out_high={dvdd*(1-clamp_released)} out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p
.model seq_out_inverted dac_bridge out_low={dvdd} out_high=0 out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p

* KLU's operating point failed for a mismatch draw at fast_hot, 2.375 V and
* 85 C, where the default solver converges, so this deck keeps the default.
.options reltol=1e-4
.save v(dvdd) v(en) v(ready_out) v(clamp) v(clamp_command) v(if_p) v(if_n) i(vdd) i(viref)
+ v(avdd) v(xdut.xanalog.bias_on) v(xdut.xanalog.bias_off)
+ v(xdut.xanalog.xcore_col_p) v(xdut.xanalog.xcore_col_n) v(bias_en)
+ @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq4_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq7_1.qnpn13g2[ic]
+ @q.xdut.xanalog.xcore_xq8_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xqref_lo.qnpn13g2[ic] @q.xdut.xanalog.xcore_xqref_ef.qnpn13g2[ic]

.control
* The extracted block renumbers the bias bank's transistors, so each
* pull-down is found by its nets.
shell python3 $ROOT/benches/device_probes.py cells.spice pulldowns.ngs xdut.xanalog ref_pulldown=xbias.xmref_pulldown lo_pulldown=xbias.xmlo_pulldown ef_pulldown=xbias.xmef_pulldown
source pulldowns.ngs
save $ref_pulldown_save $lo_pulldown_save $ef_pulldown_save
tran 0.1n 600n 0 1n
* waveforms for the datasheet's wake-up curve
wrdata wake.txt v(en) v(bias_en) v(clamp) v(ready_out) @q.xdut.xanalog.xcore_xq7_1.qnpn13g2[ic]
let dvdd_half = v(dvdd)[0]/2

* enable edge to ready, and the clamp release a cycle before
meas tran ten when v(en)=$&dvdd_half rise=1
meas tran tready when v(ready_out)=$&dvdd_half rise=1
meas tran tcommand when v(clamp_command)=$&dvdd_half fall=last
let tclamp = tcommand
if vecmax(v(clamp)) > dvdd_half
  meas tran tclamp when v(clamp)=$&dvdd_half fall=last
end
let wake_ns = 1e9*(tready - ten)
let clamp_lead_ns = 1e9*(tready - tclamp)
print wake_ns clamp_lead_ns

* power-down reached before the wake (avdd, LO and RF off)
meas tran iavdd_off avg i(vdd) from=200n to=300n
meas tran iavdd_on avg i(vdd) from=10n to=19n

* differential output while clamped
let if_difference = abs(v(if_p) - v(if_n))
meas tran if_clamped_v max if_difference from=$&ten to=$&tclamp

* step that the next stage sees at the clamp release, and the settled offset
let if_signed = v(if_p) - v(if_n)
let tbefore = tclamp - 2e-9
let tafter = tready + 100e-9
meas tran if_before find if_signed at=$&tbefore
let if_change = abs(if_signed - if_before)
meas tran if_step max if_change from=$&tclamp to=$&tafter
meas tran if_offset avg if_signed from=550n to=600n
let if_step_mv = 1e3*if_step
let if_offset_mv = 1e3*abs(if_offset)
* Share of the settled offset that the clamp held back, and what is left of
* the step at ready. Without mismatch the offset is about zero and both mean
* nothing, so only the mismatch samples are judged.
let if_step_share = if_step/abs(if_offset)
meas tran if_at_ready find if_signed at=$&tready
let if_ready_error_pct = 100*abs(if_at_ready - if_offset)/if_step
print if_step_mv if_offset_mv if_step_share if_ready_error_pct

* bias switch edges
* Each gap is the time from one level-shifter output leaving its state to the
* other entering its own, positive when the pull-downs and the sources are
* never on together.
let avdd_half = v(avdd)[0]/2
meas tran on_fall when v(xdut.xanalog.bias_on)=$&avdd_half fall=1
meas tran off_rise when v(xdut.xanalog.bias_off)=$&avdd_half rise=1
meas tran off_fall when v(xdut.xanalog.bias_off)=$&avdd_half fall=1
meas tran on_rise when v(xdut.xanalog.bias_on)=$&avdd_half rise=1
let bias_switch_gap_ns = 1e9*(off_rise - on_fall)
if on_rise - off_fall < off_rise - on_fall
  let bias_switch_gap_ns = 1e9*(on_rise - off_fall)
end
print bias_switch_gap_ns

* pull-down current while the bias turns on, when the lines are already at
* their off rails and a pull-down can only fight its source
let pulldowns = abs($ref_pulldown) + abs($lo_pulldown) + abs($ef_pulldown)
meas tran pulldown_peak max pulldowns from=$&ten to=$&tready
let pulldown_peak_ua = 1e6*pulldown_peak
print pulldown_peak_ua

* every branch at ready against its average 160 to 210 ns later
* The RF pair's and followers' units have no names in the extracted core.
* The RF pair is read from the drop across its loads, and the followers
* through the tails that they feed.
let load_drop_p = v(avdd) - v(xdut.xanalog.xcore_col_p)
let load_drop_n = v(avdd) - v(xdut.xanalog.xcore_col_n)
let settle_pct = 0
foreach branch i(vdd) i(viref) load_drop_p load_drop_n @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq4_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq7_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq8_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xqref_lo.qnpn13g2[ic] @q.xdut.xanalog.xcore_xqref_ef.qnpn13g2[ic]
  meas tran at_ready find $branch at=$&tready
  meas tran final avg $branch from=550n to=600n
  let error = 100*abs(at_ready - final)/abs(final)
  if error > settle_pct
    let settle_pct = error
  end
end
print settle_pct
.endc
.end
