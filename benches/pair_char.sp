Matched pair input offset, common centroid against interdigitated

* Bias at the input stage's current density
* The coupled NMOS input carries 35 uA in 200/0.6 um, which is 14 uA in one 80/0.6 um device.
.param iref=14u vd={vdd/2} vg0=0.6 loop=1e3

* Hold both drains at one level
VD vd 0 {vd}

* Force iref into each drain
* Each gate follows its own drain through a gain of 1000, so each drain settles within 15 uV
* of vd and the two within a microvolt of each other. The gate difference is then the offset.
ICA vd cda {iref}
ICB vd cdb {iref}
ECA cga 0 vol='vg0 + loop * (v(cda) - v(vd))'
ECB cgb 0 vol='vg0 + loop * (v(cdb) - v(vd))'
XCC cda cdb cga cgb 0 0 pair_nmos_w5p00_l0p60_nf2_u8_cc_d1_rsub0p30

* Same loop around the interdigitated pair
IIA vd ida {iref}
IIB vd idb {iref}
EIA iga 0 vol='vg0 + loop * (v(ida) - v(vd))'
EIB igb 0 vol='vg0 + loop * (v(idb) - v(vd))'
XID ida idb iga igb 0 0 pair_nmos_w5p00_l0p60_nf2_u8_id_d1

.control
set num_threads=1
op

* Offset of each pattern in mV
let cc_offset_mv = (v(cga) - v(cgb)) * 1000
let id_offset_mv = (v(iga) - v(igb)) * 1000
let cc_offset_abs_mv = abs(cc_offset_mv)
let id_offset_abs_mv = abs(id_offset_mv)

* Offset against the hand sigma of a pair of 80/0.6 um
* sg13g2_moshv_mismatch.lib sets sg13g2_hv_nmos_delvto_mm = 0.007, and sg13g2_moshv_mod_mismatch.lib
* divides it by sqrt(m l w) in um2 for the sigma of each instance's own delvto. So 7 mV um is one
* device's coefficient, and the difference of a pair has A_VT = sqrt(2) x 7 = 9.90 mV um.
let avt_mv_um = sqrt(2) * 7
let hand_sigma_mv = avt_mv_um / sqrt(8 * 10 * 0.6)
let cc_offset_norm = cc_offset_mv / hand_sigma_mv
let id_offset_norm = id_offset_mv / hand_sigma_mv

* Drain levels that the loops reached
let cc_drain_split_uv = (v(cda) - v(cdb)) * 1e6
let id_drain_split_uv = (v(ida) - v(idb)) * 1e6
let cc_gate_v = v(cga)
print cc_gate_v hand_sigma_mv cc_drain_split_uv id_drain_split_uv
print cc_offset_mv id_offset_mv cc_offset_abs_mv id_offset_abs_mv cc_offset_norm id_offset_norm
.endc
.end
