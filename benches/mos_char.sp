MOS drain current and gm, drawn cell against the bare device

* Bias both kinds at mid supply
.param vgs=1.2 vds={vdd/2}
VDD vdd 0 {vdd}

* Drawn nmos and the same device alone
XN dn g 0 0 nmos_w2p00_l1p00_nf4_d1
XNREF dnr g 0 0 sg13_hv_nmos w=8u l=1u ng=4
VGN g 0 {vgs}
VDN dn 0 {vds}
VDNR dnr 0 {vds}

* Drawn pmos and the same device alone
XP dp gp vdd vdd pmos_w2p00_l1p00_nf4_d1
XPREF dpr gp vdd vdd sg13_hv_pmos w=8u l=1u ng=4
VGP gp vdd {-vgs}
VDP dp 0 {vdd-vds}
VDPR dpr 0 {vdd-vds}

.control
set num_threads=1

* Sweep the nmos gate by 10 mV across the bias
dc VGN 1.195 1.205 0.005
let n_id_ua = -i(VDN)[1] * 1e6
let n_ref_id_ua = -i(VDNR)[1] * 1e6
let n_gm_us = -(i(VDN)[2] - i(VDN)[0]) / 0.01 * 1e6
let n_ref_gm_us = -(i(VDNR)[2] - i(VDNR)[0]) / 0.01 * 1e6
let n_id_err_pct = abs(n_id_ua / n_ref_id_ua - 1) * 100
let n_gm_err_pct = abs(n_gm_us / n_ref_gm_us - 1) * 100
print n_id_ua n_ref_id_ua n_gm_us n_ref_gm_us n_id_err_pct n_gm_err_pct

* Sweep the pmos gate the same way
dc VGP -1.205 -1.195 0.005
let p_id_ua = i(VDP)[1] * 1e6
let p_ref_id_ua = i(VDPR)[1] * 1e6
let p_gm_us = (i(VDP)[0] - i(VDP)[2]) / 0.01 * 1e6
let p_ref_gm_us = (i(VDPR)[0] - i(VDPR)[2]) / 0.01 * 1e6
let p_id_err_pct = abs(p_id_ua / p_ref_id_ua - 1) * 100
let p_gm_err_pct = abs(p_gm_us / p_ref_gm_us - 1) * 100
print p_id_ua p_ref_id_ua p_gm_us p_ref_gm_us p_id_err_pct p_gm_err_pct
.endc
.end
