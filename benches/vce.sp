* vce: largest collector-emitter voltage of the enabled HBTs with the LO off

.include fixture.inc
.include enabled.inc

rrf rf_in 0 50
rlo lo_in 0 50

.save v(avdd) v(if_p) v(xdut.xanalog.xcore_col_p) v(xdut.e_rf) v(xdut.c_lo) v(xdut.xanalog.xcore_tail_7_1) v(xdut.vb_rf)
* 30 ns lets the HBTs' self-heating settle
.tran 0.1n 30n
.meas tran vce_rf_v max par('v(xdut.xanalog.xcore_col_p) - v(xdut.e_rf)') from=25n to=30n
.meas tran vce_pp_v max v(xdut.c_lo) from=25n to=30n
.meas tran vce_ef_v max par('v(avdd) - v(if_p)') from=25n to=30n
.meas tran vce_tail_v max par('v(if_p) - v(xdut.xanalog.xcore_tail_7_1)') from=25n to=30n
.meas tran vb_rf_v avg v(xdut.vb_rf) from=25n to=30n
.meas tran vce_max_v param='max(max(vce_rf_v, vce_pp_v), max(vce_ef_v, vce_tail_v))'
.end
