Ratioed mirror, output current against the drawn ratio

* Feed IBIAS into each input
.param ibias=2.5u
VDD vdd 0 {vdd}

* Choose the output level
* The first point holds every output at half the supply. The second holds it at its own input's
* level, as a cascode above the output would, which leaves only the layout and the mismatch.
VSEL sel 0 0

* Mirror of 1:4
I4 vdd in4 {ibias}
B4 o4 0 v='v(sel) * v(in4) + (1 - v(sel)) * vdd / 2'
VM4 o4 out4 0
X4 in4 out4 0 0 mirror_nmos_w2p00_l2p00_nf2_r1x4_id_d1

* Mirror of 1:4 with units four times as long
I4L vdd in4l {ibias}
B4L o4l 0 v='v(sel) * v(in4l) + (1 - v(sel)) * vdd / 2'
VM4L o4l out4l 0
X4L in4l out4l 0 0 mirror_nmos_w2p00_l8p00_nf2_r1x4_id_d1

* Mirror of 1:2:4 in its substrate ring
I24 vdd in24 {ibias}
B241 o241 0 v='v(sel) * v(in24) + (1 - v(sel)) * vdd / 2'
B242 o242 0 v='v(sel) * v(in24) + (1 - v(sel)) * vdd / 2'
VM241 o241 out241 0
VM242 o242 out242 0
X24 in24 out241 out242 0 0 mirror_nmos_w2p00_l2p00_nf1_r1x2x4_id_d1_rsub0p30

.control
set num_threads=1
dc VSEL 0 1 1

* Ratios with the outputs at half the supply
let x4_ratio = i(VM4)[0] / 2.5e-6
let x24_out1_ratio = i(VM241)[0] / 2.5e-6
let x24_out2_ratio = i(VM242)[0] / 2.5e-6
let x4_err_pct = (x4_ratio / 4 - 1) * 100
let x24_out1_err_pct = (x24_out1_ratio / 2 - 1) * 100
let x24_out2_err_pct = (x24_out2_ratio / 4 - 1) * 100
let x4_err_abs_pct = abs(x4_err_pct)
let x24_out1_err_abs_pct = abs(x24_out1_err_pct)
let x24_out2_err_abs_pct = abs(x24_out2_err_pct)
print x4_ratio x24_out1_ratio x24_out2_ratio
print x4_err_pct x24_out1_err_pct x24_out2_err_pct
print x4_err_abs_pct x24_out1_err_abs_pct x24_out2_err_abs_pct
let x4_long_ratio = i(VM4L)[0] / 2.5e-6
let x4_long_err_pct = (x4_long_ratio / 4 - 1) * 100
let x4_long_err_abs_pct = abs(x4_long_err_pct)
print x4_long_ratio x4_long_err_pct x4_long_err_abs_pct

* Ratios with each output at its input's level
let x4_level_ratio = i(VM4)[1] / 2.5e-6
let x24_out1_level_ratio = i(VM241)[1] / 2.5e-6
let x24_out2_level_ratio = i(VM242)[1] / 2.5e-6
let x4_level_err_pct = (x4_level_ratio / 4 - 1) * 100
let x24_out1_level_err_pct = (x24_out1_level_ratio / 2 - 1) * 100
let x24_out2_level_err_pct = (x24_out2_level_ratio / 4 - 1) * 100
let x4_level_err_abs_pct = abs(x4_level_err_pct)
let x24_out1_level_err_abs_pct = abs(x24_out1_level_err_pct)
let x24_out2_level_err_abs_pct = abs(x24_out2_level_err_pct)
print x4_level_ratio x24_out1_level_ratio x24_out2_level_ratio
print x4_level_err_pct x24_out1_level_err_pct x24_out2_level_err_pct
print x4_level_err_abs_pct x24_out1_level_err_abs_pct x24_out2_level_err_abs_pct
let x4_long_level_err_abs_pct = abs((i(VM4L)[1] / 2.5e-6 / 4 - 1) * 100)
print x4_long_level_err_abs_pct

* Input levels
let x4_in_v = v(in4)[0]
let x4_long_in_v = v(in4l)[0]
let x24_in_v = v(in24)[0]
print x4_in_v x4_long_in_v x24_in_v
.endc
.end
