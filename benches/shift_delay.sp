* shift_delay: level shifter from the kit's buffer on dvdd into the bias bank's switch gates

.include ../cells/bias.sp
.include bias_loads.inc

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias_en through 50 ohm and the kit's buffer, as from the sequencer. The
* run starts enabled, so that no HBT sits at zero current in the operating
* point, falls at 10 ns and rises again at 30 ns.
vin in_src 0 pwl(0 {dvdd} 10n {dvdd} 10.1n 0 30n 0 30.1n {dvdd})
rin in_src in_buf 50
Xbuf in in_buf dvdd 0 sg13g2_buf_2

Xdut in bias_on bias_off dvdd avdd 0 level_shifter
Xbias iref i_lo i_ef vb_rf bias_on bias_off avdd 0 bias

.options reltol=1e-4
.save v(in) v(bias_on) v(bias_off) v(dvdd) v(avdd)
.control
tran 10p 45n
let in_half = v(dvdd)[0]/2
let out_half = v(avdd)[0]/2

* in falls at 10 ns and rises at 30 ns
meas tran in_fall when v(in)=$&in_half fall=1
meas tran in_rise when v(in)=$&in_half rise=1
meas tran on_fall when v(bias_on)=$&out_half fall=1
meas tran on_rise when v(bias_on)=$&out_half rise=1
meas tran off_rise when v(bias_off)=$&out_half rise=1
meas tran off_fall when v(bias_off)=$&out_half fall=1
let out_fall_ns = 1e9*(on_fall - in_fall)
let out_rise_ns = 1e9*(on_rise - in_rise)
let out_b_rise_ns = 1e9*(off_rise - in_fall)
let out_b_fall_ns = 1e9*(off_fall - in_rise)
let delay_ns = max(max(out_fall_ns, out_rise_ns), max(out_b_rise_ns, out_b_fall_ns))
print out_rise_ns out_fall_ns out_b_rise_ns out_b_fall_ns delay_ns
.endc
.end
