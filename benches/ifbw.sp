* ifbw: IF response, 4 GHz against 0.5 GHz, LO at 29.5 GHz

.include fixture.inc
.include enabled.inc

* two -30 dBm tones at once, 59.5 and 63 GHz, for IFs of 0.5 and 4 GHz
vrf_low rf_src rf_mid dc 0 sin(0 20m 59.5e9)
vrf_high rf_mid 0 dc 0 sin(0 20m 63e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 632.5m 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc
.save v(if_p) v(if_n)

* settling before each read window, raised by --at settle_ns to check it
.param settle_ns=2
.csparam settle={settle_ns*1e-9}

.control
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
wrdata if.txt v(if_p) v(if_n)
.endc
.end
