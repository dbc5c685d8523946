* conv: conversion gain at 57, 60 and 64 GHz, -30 dBm RF, 0 dBm LO, 1 GHz IF into 50 ohm

.param frf=60e9 flo=29.5e9
* -30 dBm and 0 dBm available from 50 ohm
.param arf=20m alo=632.5m

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* RF and LO through 50 ohm
vrf rf_src 0 dc 0 sin(0 {arf} {frf})
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {alo} {flo})
rlo lo_src lo_in 50

* reference current, a PMOS source from avdd as the chip's bias block has
iiref iref_gate 0 100u
Xiref_ref iref_gate iref_gate avdd_iref avdd_iref sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xiref_out iref iref_gate avdd_iref avdd_iref sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
viref avdd_iref 0 {vdd}

* enable held high, clamp held low, through the kit's buffers
vbias_en bias_en_src 0 {dvdd}
rbias_en bias_en_src bias_en_in 50
Xbuf_bias_en bias_en bias_en_in dvdd 0 sg13g2_buf_2
vclamp clamp_src 0 0
rclamp clamp_src clamp_in 50
Xbuf_clamp clamp clamp_in dvdd 0 sg13g2_buf_2

Xdut rf_in lo_in if_p if_n iref bias_en clamp avdd dvdd 0 strathmix

* next stage, 50 ohm differential
rload if_p if_n 50

.options reltol=1e-3
.save v(if_p) v(if_n) i(vdd) @q.xdut.xcore.xq3_1.qnpn13g2[ic] @q.xdut.xcore.xq1_1.qnpn13g2[ic]

.control
* 60 GHz first: gain and the unit peaks after 6 ns of settling
tran 0.5p 8n 0 0.5p
meas tran peak_pp_60 max @q.xdut.xcore.xq3_1.qnpn13g2[ic] from=6n to=8n
meas tran peak_rf_60 max @q.xdut.xcore.xq1_1.qnpn13g2[ic] from=6n to=8n
wrdata if60.txt v(if_p) v(if_n)
let unit_peak_ma = 1e3*peak_rf_60
if peak_pp_60 > peak_rf_60
  let unit_peak_ma = 1e3*peak_pp_60
end
print unit_peak_ma

alterparam frf=57e9
alterparam flo=28e9
reset
tran 0.5p 7n 0 0.5p
wrdata if57.txt v(if_p) v(if_n)

alterparam frf=64e9
alterparam flo=31.5e9
reset
tran 0.5p 8n 0 0.5p
wrdata if64.txt v(if_p) v(if_n)

.endc
.end
