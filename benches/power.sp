* power: DC power with the acceptance stimulus, every supply and the iref pin

.include fixture.inc
.include enabled.inc

vrf rf_src 0 dc 0 sin(0 20m 60e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 632.5m 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc
.save i(vdd) i(vdvdd) i(viref)

* settling before each read window, raised by --at settle_ns to check it
.param settle_ns=2
.csparam settle={settle_ns*1e-9}
.csparam vdd_v={vdd} dvdd_v={dvdd}

.control
let stop = settle + 2e-9
tran 0.5p $&stop 0 0.5p
meas tran iavdd avg i(vdd) from=$&settle to=$&stop
meas tran idvdd avg i(vdvdd) from=$&settle to=$&stop
meas tran iiref_pin avg i(viref) from=$&settle to=$&stop
let pdc_mw = -1e3*((iavdd + iiref_pin)*vdd_v + idvdd*dvdd_v)
print pdc_mw
.endc
.end
