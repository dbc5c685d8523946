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

.options reltol=1e-3
.save v(if_p) v(if_n)
+ @q.xdut.xcore.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xq2_1.qnpn13g2[ic]
+ @q.xdut.xcore.xq3_1.qnpn13g2[ic] @q.xdut.xcore.xq4_1.qnpn13g2[ic]

.control
tran 0.5p 8n 0 0.5p
wrdata if60.txt v(if_p) v(if_n)

* largest unit peak after 6 ns of settling, either side of both pairs
let unit_peak_ma = 0
foreach unit @q.xdut.xcore.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xq2_1.qnpn13g2[ic] @q.xdut.xcore.xq3_1.qnpn13g2[ic] @q.xdut.xcore.xq4_1.qnpn13g2[ic]
  meas tran peak max $unit from=6n to=8n
  if 1e3*peak > unit_peak_ma
    let unit_peak_ma = 1e3*peak
  end
end
print unit_peak_ma
.endc
.end
