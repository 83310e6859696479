rppd resistance, drawn cell against the bare kit strips and the kit formula

* Drawn resistor of six 1 x 20 um strips and the same strips alone, 1 uA each
.param w_um=1 l_um=20 segments=6
XR r 0 0 resistor_w1p00_l20p00_s6
IR 0 r 1u
XK1 k0 k1 0 rppd w=1u l=20u
XK2 k1 k2 0 rppd w=1u l=20u
XK3 k2 k3 0 rppd w=1u l=20u
XK4 k3 k4 0 rppd w=1u l=20u
XK5 k4 k5 0 rppd w=1u l=20u
XK6 k5 0 0 rppd w=1u l=20u
IK 0 k0 1u

* Kit formula from the rppd subcircuit and its r3_cmc card, at the corner's sheet resistance and temperature
* The subcircuit widens w by 6 nm and the card by another 6 nm (xw), and each head adds rzspec / w
.param width_offset_um=0.012 rzspec_ohm_um=35 tnom=27
.param tc1=170e-6 tc2=0.4e-6 tc1rc=-950e-6
BF formula 0 V = {segments} * ({rsh_rppd} * {l_um} / ({w_um} + {width_offset_um})
+ * (1 + {tc1} * (temper - {tnom}) + {tc2} * (temper - {tnom}) ^ 2)
+ + 2 * {rzspec_ohm_um} / {w_um} * (1 + {tc1rc} * (temper - {tnom})))

.control
set num_threads=1
op
let r_kohm = v(r) / 1u / 1k
let r_kit_kohm = v(k0) / 1u / 1k
let r_formula_kohm = v(formula) / 1k
let r_err_pct = abs(r_kohm / r_formula_kohm - 1) * 100
let r_kit_err_pct = abs(r_kit_kohm / r_formula_kohm - 1) * 100
print r_kohm r_kit_kohm r_formula_kohm r_err_pct r_kit_err_pct
.endc
.end
