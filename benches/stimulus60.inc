* -30 dBm RF at 60 GHz and the LO at lo_dbm, both available from 50 ohm

.param lo_dbm=0
.param alo={2*sqrt(2*50*1e-3*10**(lo_dbm/10))}
vrf rf_src 0 dc 0 sin(0 20m 60e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {alo} 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc

* settling before each read window, raised by --at settle_ns to check it
.param settle_ns=2
.csparam settle={settle_ns*1e-9}
