* lodrive: conversion gain at 60 GHz and unit peak current against LO power

.include fixture.inc
.include enabled.inc

* LO power available from 50 ohm, set by each row
.param lo_dbm=0
.param alo={2*sqrt(2*50*1e-3*10**(lo_dbm/10))}
vrf rf_src 0 dc 0 sin(0 20m 60e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {alo} 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3 klu
.save v(if_p) v(if_n) i(l.xdut.xtline.l1)
+ @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq4_1.qnpn13g2[ic]

* settling before each read window, raised by --at settle_ns to check it
.param settle_ns=2
.csparam settle={settle_ns*1e-9}

.control
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
wrdata if60.txt v(if_p) v(if_n)

* unit peaks over the read window
* The extracted core keeps the RF pair's parallel units but not their
* names, so their mean is taken from the tuning line's current.
meas tran peak_lo_p max @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] from=$&settle to=$&stop
meas tran peak_lo_n max @q.xdut.xanalog.xcore_xq4_1.qnpn13g2[ic] from=$&settle to=$&stop
let pp_unit_peak_ma = 1e3*peak_lo_p
if peak_lo_n > peak_lo_p
  let pp_unit_peak_ma = 1e3*peak_lo_n
end
let rf_unit_mean = abs(i(l.xdut.xtline.l1))/16
meas tran rf_unit_mean_peak max rf_unit_mean from=$&settle to=$&stop
let rf_unit_mean_peak_ma = 1e3*rf_unit_mean_peak
let unit_peak_ma = pp_unit_peak_ma
if rf_unit_mean_peak_ma > unit_peak_ma
  let unit_peak_ma = rf_unit_mean_peak_ma
end
print pp_unit_peak_ma rf_unit_mean_peak_ma unit_peak_ma
.endc
.end
