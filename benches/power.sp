* power: DC power with the acceptance stimulus, every supply and the iref pin

.include fixture.inc
.include enabled.inc

vrf rf_src 0 dc 0 sin(0 20m 60e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 632.5m 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3 klu
.save i(vdd) i(vdvdd) i(viref)
.tran 0.5p 6n 0 0.5p
.meas tran iavdd avg i(vdd) from=4n to=6n
.meas tran idvdd avg i(vdvdd) from=4n to=6n
.meas tran iiref_pin avg i(viref) from=4n to=6n
.meas tran pdc_mw param='-1e3*((iavdd + iiref_pin)*vdd + idvdd*dvdd)'
.end
