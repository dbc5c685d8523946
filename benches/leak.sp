* leak: 2LO at the RF port with a 0 dBm LO and no RF

.include fixture.inc
.include enabled.inc

* RF port terminated in 50 ohm, current sensed on the way to ground
rrf rf_in rf_sense 50
vrf_sense rf_sense 0 0
* LO frequency, set by the band-edge rows
.param lo_freq=29.5e9
vlo lo_src 0 dc 0 sin(0 632.5m {lo_freq})
rlo lo_src lo_in 50

.options reltol=1e-3
.include solver.inc
.save i(vrf_sense) i(l.xdut.xlshunt.l1) i(l.xdut.xlshunt.l2) i(l.xdut.xbalun_rf.ls1) i(l.xdut.xbalun_rf.ls2)

* The 2LO is read over 15 LO periods after 0.5 ns, inside a unit's 4.9 ns
* thermal time constant, because the leakage follows the LO swing and hardly
* the self-heating. The posts take the same 15 periods with --last.
.param settle_ns=0.5
.csparam settle={settle_ns*1e-9}
.csparam window={15/lo_freq}

.control
let stop = settle + window
tran 0.5p $&stop 0 0.5p
* common-mode base current returning to vb_rf through the shunt inductors and the balun centre tap
let icm = i(l.xdut.xlshunt.l1) - i(l.xdut.xlshunt.l2) + i(l.xdut.xbalun_rf.ls1) - i(l.xdut.xbalun_rf.ls2)
wrdata leak.txt i(vrf_sense) icm
.endc
.end
