* stages: signal level at each stage of the chain at 60 GHz, for the gain budget

.include fixture.inc
.include enabled.inc

vrf rf_src 0 dc 0 sin(0 20m 60e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 632.5m 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc
.save v(rf_in) v(xdut.rf_p) v(xdut.rf_n) v(xdut.xanalog.xcore_col_p) v(xdut.xanalog.xcore_col_n) v(if_p) v(if_n)

.control
tran 0.5p 8n 0 0.5p
wrdata stages.txt v(rf_in) v(xdut.rf_p) v(xdut.rf_n) v(xdut.xanalog.xcore_col_p) v(xdut.xanalog.xcore_col_n) v(if_p) v(if_n)
.endc
.end
