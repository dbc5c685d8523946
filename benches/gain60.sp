* gain60: conversion gain at 60 GHz, one transient, the LO at 0 dBm unless a row sets lo_dbm

.include fixture.inc
.include enabled.inc
.include stimulus60.inc

.save v(if_p) v(if_n)

.control
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
wrdata if60.txt v(if_p) v(if_n)
.endc
.end
