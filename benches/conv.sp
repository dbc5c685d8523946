* conv: conversion gain at 57, 60 and 64 GHz, -30 dBm RF, 0 dBm LO, 1 GHz IF into 50 ohm

.include fixture.inc
.include enabled.inc

* -30 dBm and 0 dBm available from 50 ohm
.param frf=60e9 flo=29.5e9 arf=20m alo=632.5m
vrf rf_src 0 dc 0 sin(0 {arf} {frf})
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {alo} {flo})
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc
.save v(if_p) v(if_n)

* settling before each read window, raised by --at settle_ns to check it
.param settle_ns=2
.csparam settle={settle_ns*1e-9}

.control
* 60 GHz, read over the last 2 ns
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
wrdata if60.txt v(if_p) v(if_n)

* 57 GHz, whose common period is 1 ns
alterparam frf=57e9
alterparam flo=28e9
reset
let stop = settle + 1e-9
tran 0.5p $&stop 0 0.5p
wrdata if57.txt v(if_p) v(if_n)

alterparam frf=64e9
alterparam flo=31.5e9
reset
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
wrdata if64.txt v(if_p) v(if_n)
.endc
.end
