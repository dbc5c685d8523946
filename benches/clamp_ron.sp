* clamp_ron: IF clamp's on-resistance over the IF common mode

.include ../cells/level_shifter.sp

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clamp asserted through the kit's buffer and a level shifter, as in the macro
vclamp clamp_src 0 {dvdd}
rclamp clamp_src clamp_in 50
Xbuf clamp clamp_in dvdd 0 sg13g2_buf_2
Xshift clamp clamp_on clamp_off dvdd avdd 0 level_shifter

Xdut if_p if_n clamp_on clamp_off avdd 0 if_clamp

* 10 mV across the clamp, centred on the swept common mode
vcm cm 0 1.15
vp if_p cm 5m
vn cm if_n 5m

.options reltol=1e-4
.control
dc vcm 1.15 2.35 0.01
let r_on = 0.01/abs(i(vp))

* worst point of the range, and the ends
let r_on_ohm = r_on[0]
let cm_worst_v = v(cm)[0]
let k = 1
while k < length(r_on)
  if r_on[k] > r_on_ohm
    let r_on_ohm = r_on[k]
    let cm_worst_v = v(cm)[k]
  end
  let k = k + 1
end
let r_on_low_ohm = r_on[0]
let r_on_high_ohm = r_on[length(r_on) - 1]
print r_on_ohm cm_worst_v r_on_low_ohm r_on_high_ohm
.endc
.end
