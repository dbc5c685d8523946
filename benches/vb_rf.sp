* vb_rf: bias bank enabled, vb_rf with or without the RF pair's base current

.include ../cells/level_shifter.sp
.include bias_loads.inc

* base current of the RF pair drawn from vb_rf, set by each row
.param base_current=0

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias_en held high through the kit's buffer and the level shifter
vbias_en bias_en_src 0 {dvdd}
rbias_en bias_en_src bias_en_in 50
Xbuf bias_en bias_en_in dvdd 0 sg13g2_buf_2
Xshift bias_en bias_on bias_off dvdd avdd 0 level_shifter

Xdut iref i_lo i_ef vb_rf bias_on bias_off avdd 0 bias
ibase vb_rf 0 {base_current}

.options reltol=1e-4
.save v(vb_rf) i(vi_lo) i(vi_ef)
.tran 0.1n 20n
.meas tran vb_rf_v avg v(vb_rf) from=15n to=20n
.meas tran i_lo_a avg i(vi_lo) from=15n to=20n
.meas tran i_ef_a avg i(vi_ef) from=15n to=20n
.meas tran i_lo_ua param='1e6*i_lo_a'
.meas tran i_ef_ua param='1e6*i_ef_a'
.end
