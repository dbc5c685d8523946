* core_gain60: conversion gain at 60 GHz with the drawn core alone extracted, the LO at 0 dBm

.include fixture.inc
.include buffers.inc
.include stimulus60.inc

* The enabled bias of bias_nodeset.inc. The other blocks are schematics
* here, so the collectors keep the core's own hierarchy (xcore.col_p), where
* the whole extracted block names them xcore_col_p.
.nodeset v(xdut.vb_lo)=0.86 v(xdut.e_rf)=1.03 v(xdut.c_lo)=1.03 v(xdut.vb_rf)=1.89
+ v(xdut.xanalog.xcore.col_p)=2.29 v(xdut.xanalog.xcore.col_n)=2.29 v(if_p)=1.38 v(if_n)=1.38
+ v(xdut.xanalog.i_lo)=0.86 v(xdut.xanalog.i_ef)=1.18 v(iref)=1.19

.save v(if_p) v(if_n)

.control
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
wrdata if60.txt v(if_p) v(if_n)
.endc
.end
