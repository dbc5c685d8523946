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

source $ROOT/benches/unit_peak.ngs
.endc
.end
