* branches: bias branch currents with the LO and RF off

.include fixture.inc
.include enabled.inc

rrf rf_in 0 50
rlo lo_in 0 50

.options reltol=1e-4
.include solver.inc
.save v(xdut.vb_rf)
+ @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xqref_lo.qnpn13g2[ic] @q.xdut.xanalog.xcore_xqref_ef.qnpn13g2[ic]
+ @q.xdut.xanalog.xcore_xq7_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq7_2.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq7_3.qnpn13g2[ic]
+ @q.xdut.xanalog.xcore_xq7_4.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq7_5.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq7_6.qnpn13g2[ic]
+ @q.xdut.xanalog.xcore_xq8_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq8_2.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq8_3.qnpn13g2[ic]
+ @q.xdut.xanalog.xcore_xq8_4.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq8_5.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq8_6.qnpn13g2[ic]

.control
* The extracted block renumbers the bias bank's transistors, so each
* output switch is found by its nets.
shell python3 $ROOT/benches/device_probes.py cells.spice switches.ngs xdut.xanalog lo_switch=xbias.xmlo_switch ef_switch=xbias.xmef_switch
source switches.ngs
save $lo_switch_save $ef_switch_save

* 30 ns lets the HBTs' self-heating settle
tran 0.1n 30n

* follower tails, six units a side
let tail_p = @q.xdut.xanalog.xcore_xq7_1.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq7_2.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq7_3.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq7_4.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq7_5.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq7_6.qnpn13g2[ic]
let tail_n = @q.xdut.xanalog.xcore_xq8_1.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq8_2.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq8_3.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq8_4.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq8_5.qnpn13g2[ic] + @q.xdut.xanalog.xcore_xq8_6.qnpn13g2[ic]
meas tran tail_p avg tail_p from=25n to=30n
meas tran tail_n avg tail_n from=25n to=30n

* push-push unit and reference units
meas tran pp_unit avg @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] from=25n to=30n
meas tran ref_lo avg @q.xdut.xanalog.xcore_xqref_lo.qnpn13g2[ic] from=25n to=30n
meas tran ref_ef avg @q.xdut.xanalog.xcore_xqref_ef.qnpn13g2[ic] from=25n to=30n

* bias bank outputs
let switch = $lo_switch
meas tran i_lo avg switch from=25n to=30n
let switch = $ef_switch
meas tran i_ef avg switch from=25n to=30n
meas tran vb_rf_v avg v(xdut.vb_rf) from=25n to=30n

let tail_p_ma = 1e3*tail_p
let tail_n_ma = 1e3*tail_n
let pp_unit_ua = 1e6*pp_unit
let ref_lo_ua = 1e6*ref_lo
let ref_ef_ua = 1e6*ref_ef
let i_lo_ua = 1e6*i_lo
let i_ef_ua = 1e6*i_ef
print tail_p_ma tail_n_ma pp_unit_ua ref_lo_ua ref_ef_ua i_lo_ua i_ef_ua
.endc
.end
