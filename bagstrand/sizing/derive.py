"""Derived sizes beside the frozen design"""

import math
from dataclasses import dataclass

from bagstrand import physics
from bagstrand.sizing import csa, formulas
from bagstrand.sizing.csa import MODES, SizingError


@dataclass
class Pick:
    """A size of the design beside the code's own derivation"""
    item: str
    size: str
    derived: str
    row: str
    reason: str


def typ_name(datas):
    return "typ" if "typ" in datas else next(iter(datas))


def all_levels(datas, design, sizes):
    return {name: csa.corner_levels(data, design, sizes) for name, data in datas.items()}


# Input devices
def derive_input(datas, design, sizes, report=None):
    """Input width of least worst-corner ENC, among the widths that meet the loop target if any do"""
    def worst(width):
        trial = dict(sizes, mp1_w=float(width))
        enc = loop = 0.0
        for data in datas.values():
            _, modes = csa.evaluate_corner(data, design, trial, transient=False)
            enc = max(enc, max(modes[mode]["enc_photons"] for mode in (2, 3)))
            loop = max(loop, max(figures["loop_tau"] for figures in modes.values()))
        return enc, loop

    trials = []
    for width in csa.INPUT_WIDTHS:
        try:
            enc, loop = worst(width)
        except SizingError as error:
            if report:
                report(f"  MP1 {width:6.1f} um: {error}")
            continue
        if report:
            report(f"  MP1 {width:6.1f} um: worst ENC {enc:.4f} photon, worst loop {loop * 1e9:.1f} ns")
        trials.append((enc, loop, float(width)))
    if not trials:
        raise SizingError("no input width has an operating point on the sweeps")
    meeting = [trial for trial in trials if trial[1] <= design["loop_tau_max"]]
    enc, loop, width = min(meeting or trials)
    pinned_enc, pinned_loop = worst(sizes["mp1_w"])
    return {"width": width, "enc": enc, "loop": loop, "met": bool(meeting), "trials": trials,
            "pinned_enc": pinned_enc, "pinned_loop": pinned_loop}


def derive_coupled(datas, design, sizes, levels):
    """Coupled NMOS that sinks the peak current with margin at a fixed gate rise"""
    required = {}
    for name, data in datas.items():
        c_out = csa.out_capacitance(data, design, sizes, levels[name], 3)["total"]
        slew = c_out * design["swing_target"] / design["pulse"]
        required[name] = design["sink_margin"] * (csa.peak_current(design, 3) + slew)

    def sinks(width):
        for name, data in datas.items():
            rest = csa.gate_point(data, "coupled", width, design["input_current"], length=sizes["mn1_l"])
            peak = csa.gate_point(data, "coupled", width, voltage=rest["v"] + design["sink_gate_rise"])
            if peak["ids"] < required[name]:
                return False
        return True

    width = csa.bisect_width(sinks, low=5.0, high=2000.0)
    if width is None:
        raise SizingError("no coupled NMOS sinks the peak current")
    worst = max(required, key=required.get)
    return {"width": csa.round_width(width), "current": required[worst], "corner": worst}


def derive_coupling(datas, design, sizes):
    """Coupling capacitor side for the coupling ratio at typ"""
    typ = datas[typ_name(datas)]
    _, gate, _, _ = csa.coupled_path(typ, design, sizes)
    value = formulas.coupling_capacitor(design["coupling_ratio"], gate)
    return {"side": csa.round_width(csa.mim_side(typ, value)), "value": value, "gate": gate}


# Fine diode and bank
def derive_diode(datas, design, sizes):
    """Narrowest fine diode that keeps the share in its band and the gain ratio on target"""
    def assess(width):
        trial = dict(sizes, mdf_w=width)
        levels = all_levels(datas, design, trial)
        shares = {name: levels[name].share for name in datas}
        ratios = {name: min(csa.static_gain_ratio(levels[name], csa.charge_per_um(trial, mode)) for mode in MODES)
                  for name in datas}
        return shares, ratios

    def holds(width):
        shares, ratios = assess(width)
        return max(shares.values()) <= design["share_high"] and min(ratios.values()) >= design["gain_ratio_target"]

    width = csa.bisect_width(holds, low=5.0, high=2000.0, steps=30)
    if width is None:
        raise SizingError("no fine diode keeps the share and the gain ratio on target")
    width = csa.round_width(width)
    shares, ratios = assess(width)
    high = max(shares, key=shares.get)
    low = min(ratios, key=ratios.get)
    return {"width": width, "share": shares[high], "share_corner": high, "ratio": ratios[low], "ratio_corner": low}


def derive_switches(datas, design, sizes, levels):
    """Mode switches from their drop at the peak current"""
    result = {}
    for switch in ("sg2", "sg3", "sg4", "sd4"):
        current = csa.worst_switch_current(design, sizes, switch)
        needed = design["switch_drop"] / current
        widths = []
        for name, data in datas.items():
            point = csa.mode_switch(data, sizes, levels[name], switch, width=csa.REFERENCE_SWITCH)
            widths.append((csa.REFERENCE_SWITCH * point["resistance"] / needed, name))
        width, corner = max(widths)
        result[switch] = {"width": csa.round_width(width), "current": current, "corner": corner}
    return result


def derive_bank(datas, design, sizes, levels):
    """Bank in the design ratio whose swing with the pinned switches meets the target"""
    def worst(total):
        trial = dict(sizes, **csa.ratio_widths(design, total))
        return max((csa.static_swing(levels[name], csa.charge_per_um(trial, mode))
                    + csa.drops(data, design, trial, levels[name], mode), name, mode)
                   for name, data in datas.items() for mode in MODES)

    total = csa.bisect_width(lambda width: worst(width)[0] <= design["swing_target"], low=50.0, high=20000.0)
    if total is None:
        raise SizingError("no bank width keeps the swing under its target")
    total = csa.round_width(total)
    swing, corner, mode = worst(total)
    return {"total": total, "widths": csa.ratio_widths(design, total), "swing": swing, "corner": corner,
            "mode": mode}


# Reset paths
def derive_reset(datas, design, sizes, levels):
    """Fine and coarse switches, their dummies and the coarse diode"""
    coarse = physics.full_charge(3) / design["rstc"]

    # Size the fine switch against the diode
    widths = []
    for name, data in datas.items():
        diode = levels[name].diode
        target = design["reset_switch_share"] / (diode["gm"] + diode["gds"])
        point = csa.switch_point(data, "preset_on", csa.REFERENCE_SWITCH, levels[name].inp, length=sizes["mrf_l"])
        widths.append((csa.REFERENCE_SWITCH * point["resistance"] / target, name))
    fine, fine_corner = max(widths)

    # Size the coarse switch from its drop
    widths = []
    for name, data in datas.items():
        point = csa.switch_point(data, "preset_on", csa.REFERENCE_SWITCH, levels[name].inp, length=sizes["mrc_l"])
        widths.append((csa.REFERENCE_SWITCH * point["resistance"] / (design["coarse_switch_drop"] / coarse), name))
    switch, switch_corner = max(widths)

    # Size the coarse diode from its overdrive
    def close(width):
        for name, data in datas.items():
            fine_vsg = levels[name].diode["v"]
            if csa.gate_point(data, "diode", width, coarse, length=sizes["mdc_l"])["v"] > (
                    fine_vsg + design["coarse_overdrive"]):
                return False
        return True

    diode = csa.bisect_width(close, low=5.0, high=5000.0)
    if diode is None:
        raise SizingError("no coarse diode carries the coarse current")
    return {
        "coarse": coarse,
        "mrf": csa.round_width(fine), "mrf_corner": fine_corner,
        "mrd": csa.round_width(sizes["mrf_w"] / 2),
        "mrc": csa.round_width(switch), "mrc_corner": switch_corner,
        "mrcd": csa.round_width(sizes["mrc_w"] / 2),
        "mdc": csa.round_width(diode),
    }


def derive_p4(datas, design, sizes, levels):
    """P4 capacitor that gives mode 0 the mode-3 load at typ"""
    name = typ_name(datas)
    heavy = csa.out_capacitance(datas[name], design, sizes, levels[name], 3)["total"]
    light = csa.out_capacitance(datas[name], design, sizes, levels[name], 0)["total"]
    return {"value": heavy - light, "load": heavy}


def derive_boost(design, sizes):
    """Largest IK boost in 5 uA steps that the supply target allows at either frame"""
    room = math.inf
    for p4, frame in ((design["p4_worst"], design["frame_worst"]), (design["p4"], design["frame"])):
        base = csa.supply(design, dict(sizes, ik_boost=0.0), p4, frame)["total"]
        room = min(room, (design["idd_target"] - base) / (design["rstc"] / frame))
    boost = max(math.floor(room / 5e-6 + 1e-9) * 5e-6, 0.0)
    matched = csa.matched_boost(design, sizes)
    costs = [matched * design["rstc"] / frame for frame in (design["frame"], design["frame_worst"])]
    return {"boost": boost, "matched": matched, "costs": costs}


# Mirrors and bias
def derive_units(datas, design, sizes, mismatch):
    """Area scale of the bias units and the IK devices that brings sigma(dI) to its budget"""
    sigmas = {name: csa.ik_mismatch(data, design, sizes, mismatch)[0] for name, data in datas.items()}
    corner = max(sigmas, key=sigmas.get)
    # Scale W and L alike, so the area grows with the square of the ratio, since sigma falls as 1/sqrt(area)
    scale = sigmas[corner] / design["mismatch_max"]
    return {"sigma": sigmas[corner], "corner": corner, "scale": scale,
            "ik_ratio": csa.mirror_ratio(sizes, "mks", "mb3"), "sink_ratio": csa.mirror_ratio(sizes, "mkn", "mb1")}


def derive_bias(design, sizes):
    """Replica and IK widths from the current ratios"""
    refresh = csa.bias_currents(design, sizes)["mb5"]
    replica = sizes["mn1_w"] * refresh / design["input_current"] * sizes["mb7_l"] / sizes["mn1_l"]
    units = design["ik"] / design["bias_current"]
    return {
        "mb7": replica,
        "mks": units * sizes["mb3_w"] * sizes["mks_l"] / sizes["mb3_l"],
        "mkn": units * sizes["mb1_w"] * sizes["mkn_l"] / sizes["mb1_l"],
        "input": refresh * csa.mirror_ratio(sizes, "mn1", "mb7"),
        "ik": design["bias_current"] * csa.mirror_ratio(sizes, "mks", "mb3"),
    }


def derive_injection(datas, design):
    typ = datas[typ_name(datas)]
    return [csa.round_width(csa.mim_side(typ, value)) for value in design["injection"]]


def derive(datas, design, sizes, mismatch, report=None):
    """Every derivation, each one beside the pinned sizes of the rest"""
    levels = all_levels(datas, design, sizes)
    return {
        "input": derive_input(datas, design, sizes, report),
        "coupled": derive_coupled(datas, design, sizes, levels),
        "coupling": derive_coupling(datas, design, sizes),
        "diode": derive_diode(datas, design, sizes),
        "switches": derive_switches(datas, design, sizes, levels),
        "bank": derive_bank(datas, design, sizes, levels),
        "reset": derive_reset(datas, design, sizes, levels),
        "p4": derive_p4(datas, design, sizes, levels),
        "boost": derive_boost(design, sizes),
        "units": derive_units(datas, design, sizes, mismatch),
        "bias": derive_bias(design, sizes),
        "injection": derive_injection(datas, design),
    }


# Picked table
def mos(width, length):
    return f"{round(width, 2):g}/{round(length, 2):g}"


def pinned(sizes, key):
    return mos(sizes[f"{key}_w"], sizes[f"{key}_l"])


def square(width, length=None):
    return f"{width:.2f} x {(width if length is None else length):.2f}"


def picked(design, sizes, derived, results):
    """Each size beside the derived one, with the binding row and the reason"""
    typ = results[typ_name(results)][0]
    worst_sigma = max(figures["mismatch"] for figures, _ in results.values())
    worst_drops = {switch: max((figures["switch_drops"][switch], name) for name, (figures, _) in results.items())
                   for switch in ("sg2", "sg3", "sg4", "sd4")}
    scale = derived["units"]["scale"]
    front = derived["input"]
    reset = derived["reset"]
    bank = derived["bank"]
    diode = derived["diode"]
    boost = derived["boost"]
    currents = csa.bias_currents(design, sizes)
    cascode = ("settle", f"gate {typ['pcascode_drop']:.2f} V below VDD at typ from the MB9 replica and MB4")
    sink_gate = ("settle", f"gate {typ['ncascode_gate']:.2f} V at typ from MB6 above the MB11 replica")
    unit_reason = ("out10_spread", f"{pinned(sizes, 'mb1')} unit of the bias mirrors, derived at "
                                   f"{scale * scale:.1f} times the area for sigma(dI) "
                                   f"{design['mismatch_max'] * 1e6:.1f} uA")
    coarse_reason = ("reset", "mode 3 at slow_hot, the next baseline moved 34 mV with 16/240 and 3.9 mV with "
                              "32/720 in the schematic")

    def switch_reason(switch):
        drop, corner = worst_drops[switch]
        current = csa.worst_switch_current(design, sizes, switch)
        return ("swing", f"{drop * 1e3:.0f} mV at {current * 1e6:.0f} uA at {corner}, derived for "
                         f"{design['switch_drop'] * 1e3:.0f} mV")

    rows = [
        ("MP1", pinned(sizes, "mp1"), mos(front["width"], sizes["mp1_l"]), "settle",
         f"gm {typ['input_gm'] * 1e3:.2f} mS at typ for the 0.53 mS the loop needs, mode 3 settles in 40 ns at "
         f"typ and 51 ns at ff_hot, and the ENC curve is flat ({front['pinned_enc']:.3f} against "
         f"{front['enc']:.3f} photon)"),
        ("MN1", pinned(sizes, "mn1") + f" ng={sizes['mn1_ng']}", mos(derived["coupled"]["width"], sizes["mn1_l"]),
         "settle", "pull-down at full input (finding A13), each finger equals the MB7 replica"),
        ("CC", square(sizes["cc_w"], sizes["cc_l"]), square(derived["coupling"]["side"]), "settle",
         f"{typ['cc'] * 1e15:.0f} fF, coupling ratio {typ['coupling']:.2f} at typ"),
        ("MP2", pinned(sizes, "mp2"), mos(sizes["mp1_w"], sizes["mp2_l"]), *cascode),
        ("MN2", pinned(sizes, "mn2"), mos(sizes["mn1_w"], sizes["mn2_l"]), *sink_gate),
        ("MPRE", pinned(sizes, "mpre"), "-", "enc", "refresh switch on PRE"),
        ("MPRED", pinned(sizes, "mpred"), "-", "enc", "dummy of the refresh switch on the coupled gate, gate PREB"),
        ("MSF", pinned(sizes, "msf"), "-", "reset", "clamps OUTS to OUT while RST is low"),
        ("MSC", pinned(sizes, "msc"), "-", "reset", "clamps OUTSC to OUT while RSTC is low"),
        ("MDF", pinned(sizes, "mdf"), mos(diode["width"], sizes["mdf_l"]), "gain_ratio",
         f"mode 3 at ff_hot reads 10.9 in the schematic against a swing of 0.58 V in mode 0 at ss_cold, "
         f"derived at a {diode['share'] * 100:.1f}% share at {diode['share_corner']}"),
        ("MRF", pinned(sizes, "mrf"), mos(reset["mrf"], sizes["mrf_l"]), "reset",
         f"fine reset switch on RSTB, derived at {design['reset_switch_share']:.1f} of the diode's 1/gm"),
        ("MRD", pinned(sizes, "mrd"), mos(reset["mrd"], sizes["mrd_l"]), "gain_ratio",
         "half the switch, since the OUTS clamp takes MRF's other half; 4.5 um lifted P1 by up to 212 mV"),
        ("MRC", pinned(sizes, "mrc"), mos(reset["mrc"], sizes["mrc_l"]), *coarse_reason),
        ("MRCD", pinned(sizes, "mrcd"), mos(reset["mrcd"], sizes["mrcd_l"]), "reset",
         "half the coarse switch on RSTC, takes back its channel charge"),
        ("MDC", pinned(sizes, "mdc"), mos(reset["mdc"], sizes["mdc_l"]), *coarse_reason),
        ("MSD4", pinned(sizes, "sd4"), mos(derived["switches"]["sd4"]["width"], sizes["sd4_l"]),
         *switch_reason("sd4")),
        ("MSG4", pinned(sizes, "sg4"), mos(derived["switches"]["sg4"]["width"], sizes["sg4_l"]),
         *switch_reason("sg4")),
        ("MSG3", pinned(sizes, "sg3"), mos(derived["switches"]["sg3"]["width"], sizes["sg3_l"]),
         *switch_reason("sg3")),
        ("MSG2", pinned(sizes, "sg2"), mos(derived["switches"]["sg2"]["width"], sizes["sg2_l"]),
         *switch_reason("sg2")),
        ("MHG2 MHG3 MHG4 MHD4", pinned(sizes, "hold"), "-", "none", "hold an unselected gate node or D4 at VDD"),
        ("MV1", mos(sizes["v1_w"], sizes["bank_l"]), mos(bank["widths"]["v1_w"], sizes["bank_l"]), "swing",
         f"raised from {design['v1_before']:.0f} um, mode 0 at ss_cold read 0.606 V with {design['v1_before']:.0f} "
         f"um in the schematic"),
    ]
    for name in ("V2", "V3", "V4"):
        key = f"{name.lower()}_w"
        rows.append((f"M{name}", mos(sizes[key], sizes["bank_l"]), mos(bank["widths"][key], sizes["bank_l"]),
                     "swing", f"derived bank {bank['swing'] * 1e3:.0f} mV at {bank['corner']} in mode {bank['mode']}, "
                              f"the static swing of every mode is in the full-input table"))
    rows += [
        ("MKS", pinned(sizes, "mks") + f" ng={sizes['mks_ng']}", mos(sizes["mks_w"] * scale, sizes["mks_l"] * scale),
         "out10_spread",
         f"sigma(dI) {worst_sigma * 1e6:.3f} uA against {design['mismatch_max'] * 1e6:.1f} uA, "
         f"{derived['units']['ik_ratio']:.0f} units of MB3"),
        ("MKSC", pinned(sizes, "mksc"), "-", "out10_spread", "cascode of the IK source, gate vckp"),
        ("MKSW", pinned(sizes, "mksw"), "-", "reset", "switches IK into OUTS on RSTB"),
        ("MKN", pinned(sizes, "mkn") + f" ng={sizes['mkn_ng']}", mos(sizes["mkn_w"] * scale, sizes["mkn_l"] * scale),
         "out10_spread",
         f"sigma(dI) {worst_sigma * 1e6:.3f} uA against {design['mismatch_max'] * 1e6:.1f} uA, "
         f"{derived['units']['sink_ratio']:.0f} units of MB1"),
        ("MKNC", pinned(sizes, "mknc"), "-", "out10_spread", "cascode of the IK sink, gate on the ibias pin"),
        ("MKNW", pinned(sizes, "mknw"), "-", "reset", "switches the sink out of OUT on RST"),
    ]
    for key in ("mb1", "mb2", "mb3", "mb5"):
        rows.append((key.upper(), pinned(sizes, key), mos(sizes[f"{key}_w"] * scale, sizes[f"{key}_l"] * scale),
                     *unit_reason))
    halves = ("mb8", "mb10", "mb12")
    rows += [
        ("MB2C MB3C", f"{pinned(sizes, 'mb2c')} {pinned(sizes, 'mb3c')}", "-", "out10_spread",
         "cascodes of the pbias branch, gates ibias and vckp"),
        ("MB8 MB10 MB12", " ".join(dict.fromkeys(pinned(sizes, key) for key in halves)), "-", "settle",
         f"part units, {currents['mb8'] * 1e6:.2f} uA into the vcp and vcn stacks, "
         f"{currents['mb12'] * 1e6:.2f} uA into vckp"),
        ("MB9 MB13", " ".join(dict.fromkeys(pinned(sizes, key) for key in ("mb9", "mb13"))),
         mos(sizes["mp1_w"] * currents["mb8"] / design["input_current"], sizes["mb9_l"]), "settle",
         "replicas of MP1 at its current density under vcp and vckp"),
        ("MB4", pinned(sizes, "mb4"), "-", "settle", "second diode of the vcp stack, well on VDD"),
        ("MB11", pinned(sizes, "mb11"), mos(sizes["mn1_w"] * currents["mb10"] / design["input_current"],
                                            sizes["mb11_l"]), "settle", "replica of MN1 at its current density"),
        ("MB6", pinned(sizes, "mb6"), "-", "settle", "diode of vcn above the MB11 replica"),
        ("MB14", pinned(sizes, "mb14"), "-", "out10_spread",
         f"second diode of the vckp stack, well on its source, vckp {typ['source_cascode_gate']:.2f} V at typ"),
        ("MB1C", pinned(sizes, "mb1c"), "-", "out10_spread",
         f"cascode diode above MB1, ibias pin at {typ['sink_cascode_gate']:.2f} V at typ"),
        ("MB7", pinned(sizes, "mb7"), mos(derived["bias"]["mb7"], sizes["mb7_l"]), "settle",
         f"MN1 carries {derived['bias']['input'] * 1e6:.1f} uA by ratio, GN sits within a millivolt of VREFN"),
        ("RCP RCN", " ".join(dict.fromkeys(pinned(sizes, key) for key in ("rcp", "rcn"))), "-", "settle",
         "rppd filters of vcp and vcn, W/L"),
    ]
    for name, key, reason in (("CIB", "cib", "nbias to VSS"), ("CIK", "cik", "ibias to VSS"), ("CPB", "cpb", "pbias to VDD"),
                              ("CVR", "cvr", "vrefn to VSS"), ("CCP", "ccp", "vcp to VDD"),
                              ("CCN", "ccn", "vcn to VSS"), ("CCK", "cck", "vckp to VDD")):
        rows.append((name, square(sizes[f"{key}_w"], sizes[f"{key}_l"]), "-", "none", f"decouples {reason}"))
    for index, (name, key) in enumerate((("C50", "c50"), ("C500", "c500"))):
        rows.append((name, square(sizes[f"{key}_w"], sizes[f"{key}_l"]), square(derived["injection"][index]),
                     "inject", f"{design['injection'][index] * 1e15:.0f} fF injection capacitor"))
    rows += [
        ("MEN50 MEN500", f"{pinned(sizes, 'men50')} {pinned(sizes, 'men500')}", "-", "inject",
         "series PMOS from the top plate to IN, gate EN50B or EN500B"),
        ("MHT50 MHT500", pinned(sizes, "mht"), "-", "inject", "hold a disabled top plate at VDD"),
        ("MBI50 MBI500", f"{pinned(sizes, 'mbi50')} {pinned(sizes, 'mbi500')}", "-", "inject",
         "bottom plate to INJ while enabled"),
        ("MBS50 MBS500", pinned(sizes, "mbs"), "-", "inject", "bottom plate to VSS while disabled"),
    ]
    for gate, devices in csa.GATE_DEVICES.items():
        keys = dict.fromkeys(key for _, _, key in devices)
        rows.append((f"gate {gate}", " ".join(pinned(sizes, key) for key in keys), "-", "none",
                     "NMOS then PMOS of the decoder and driver gates"))
    rows += [
        ("CP4", "none", f"{derived['p4']['value'] * 1e12:.2f} pF", "gain_ratio",
         "left out, the mode-0 baseline sank into the knee after the release (gain ratio 6.1 to 7.1 with 3.75 pF, "
         "20 to 22 without)"),
        ("IK boost", f"{sizes['ik_boost'] * 1e6:.0f} uA", f"{boost['boost'] * 1e6:.0f} uA", "idd",
         f"left out, a boost at the coarse diode's density ({boost['matched'] * 1e6:.0f} uA) takes "
         f"{min(boost['costs']) * 1e6:.0f} to {max(boost['costs']) * 1e6:.0f} uA of the supply"),
    ]
    return [Pick(*row) for row in rows]
