* lodrive: conversion gain at 60 GHz and unit peak current against LO power

.include fixture.inc
.include enabled.inc
.include stimulus60.inc

.save v(if_p) v(if_n) i(l.xdut.xtline.l1)
+ @q.xdut.xanalog.xcore_xq3_1.qnpn13g2[ic] @q.xdut.xanalog.xcore_xq4_1.qnpn13g2[ic]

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
