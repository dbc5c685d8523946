* gain: conversion gain and RF return loss at one RF, LO and drive setting, for the datasheet curves

.include fixture.inc
.include enabled.inc

* RF at 2 lo_freq + if_freq, both sources through 50 ohm
* The RF frequency follows from the other two, so that a sweep of one
* parameter with signoff's --at moves the RF with the LO or with the IF.
.param lo_freq=29.5e9 if_freq=1e9 lo_dbm=0 rf_dbm=-30
vrf rf_src 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*10**(rf_dbm/10))} {2*lo_freq+if_freq})
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*10**(lo_dbm/10))} {lo_freq})
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc
.save v(if_p) v(if_n) v(rf_in) i(vrf) i(l.xdut.xtline.l1)
+ @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq4_1.qnpn13g2[ic]

.control
tran 0.5p 8n 0 0.5p
wrdata if.txt v(if_p) v(if_n)

* port voltage and the current into the port, for the return loss
let port_current = -i(vrf)
wrdata port.txt v(rf_in) port_current

* average current of the RF pair, pumped, for the noise estimate
meas tran rf_pair_avg avg i(l.xdut.xtline.l1) from=6n to=8n
let rf_pair_ma = 1e3*abs(rf_pair_avg)

* unit peaks over the same window, as the lodrive bench reads them
let settle = 6e-9
let stop = 8e-9
source $ROOT/benches/unit_peak.ngs
print rf_pair_ma
.endc
.end
