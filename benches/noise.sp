* noise: small-signal noise of the RF path at the pumped stage's average bias, for the noise figure estimate

.include fixture.inc
.include enabled.inc

* RF source with its 50 ohm, LO port terminated, LO off
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
rlo lo_in 0 50

* Average current of the RF pair with the LO running, from the gain bench at
* the same corner (rf_pair_ma). ngspice has no periodic noise analysis, so the
* pumped pair is replaced by its average: a kit NMOS mirror on c_lo sinks
* the difference from the pair's idle current. The sink feeds e_rf in common
* mode, where its noise does not reach the differential output.
.param pumped_ma=5.2
.csparam pumped_target={pumped_ma*1e-3}
isink_ref avdd sink_gate dc 4m
Xmsink_ref sink_gate sink_gate 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xmsink xdut.c_lo sink_gate 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* kit resistors against a plain 1k, to show that they make noise
vcheck check 0 dc 1 ac 1
rcheck_rsil check check_rsil 1k
Xcheck_rsil check_rsil 0 0 rsil w=2u l=85.5u
rcheck_rhigh check check_rhigh 1k
Xcheck_rhigh check_rhigh 0 0 rhigh w=8.5u l=0.96u
rcheck_rppd check check_rppd 1k
Xcheck_rppd check_rppd 0 0 rppd w=2u l=10u

.options reltol=1e-4

.control
* set the sink so that the pair carries the pumped average, three passes
let sink = pumped_target - 1.2e-3
repeat 3
  alter isink_ref dc = $&sink
  tran 0.1n 40n 0 0.1n
  meas tran pair_current avg i(l.xdut.xtline.l1) from=30n to=40n
  let sink = sink + pumped_target - abs(pair_current)
end
let pumped_error_pct = 100*(abs(pair_current) - pumped_target)/pumped_target
let sink_ma = 1e3*sink
print pumped_error_pct sink_ma

* divider voltages of the resistor check
op
print v(check_rsil) v(check_rhigh) v(check_rppd) > check_op.txt

* RF side at 60 GHz and the image at 58 GHz, differential at the RF pair's collectors
noise v(xdut.xanalog.xcore_col_p, xdut.xanalog.xcore_col_n) vrf lin 1 60e9 60e9 1
print all > noise_60.txt
noise v(xdut.xanalog.xcore_col_p, xdut.xanalog.xcore_col_n) vrf lin 1 58e9 58e9 1
print all > noise_58.txt

* IF side at 1 GHz, at the output
noise v(if_p, if_n) vrf lin 1 1e9 1e9 1
print all > noise_if.txt

* resistor check, each divider alone
noise v(check_rsil) vcheck lin 1 1e9 1e9 1
print all > check_rsil.txt
noise v(check_rhigh) vcheck lin 1 1e9 1e9 1
print all > check_rhigh.txt
noise v(check_rppd) vcheck lin 1 1e9 1e9 1
print all > check_rppd.txt
.endc
.end
