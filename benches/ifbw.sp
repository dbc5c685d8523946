* ifbw: IF response, 4 GHz against 0.5 GHz, LO at 29.5 GHz

.include fixture.inc
.include enabled.inc

* two -30 dBm tones at once, 59.5 and 63 GHz, for IFs of 0.5 and 4 GHz
vrf_low rf_src rf_mid dc 0 sin(0 20m 59.5e9)
vrf_high rf_mid 0 dc 0 sin(0 20m 63e9)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 632.5m 29.5e9)
rlo lo_src lo_in 50

.options reltol=1e-3 klu
.save v(if_p) v(if_n)

.control
* read over 4 to 6 ns, within 0.01 dB of 6 to 8 ns at slow_hot
tran 0.5p 6n 0 0.5p
wrdata if.txt v(if_p) v(if_n)
.endc
.end
