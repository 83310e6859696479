"""Amplifier hand sizing against hand values"""

import math

import numpy as np
import pytest

from bagstrand import physics, spice
from bagstrand.sizing import csa, derive, devices, formulas, report
from bagstrand.sizing.devices import Bench, Data, Device, KitError, NoiseBias

Q = formulas.ELEMENTARY_CHARGE
TYP = spice.corner("typ")


# Synthetic sweeps with round numbers
def synthetic_data(where=TYP):
    """Square-law devices and constant capacitances, 100 um gates and 10 um switches"""
    bench = Bench(
        input=Device("pmos", 100.0, 0.6, 10), coupled=Device("nmos", 100.0, 0.6, 10),
        pcascode=Device("pmos", 100.0, 0.6, 10), ncascode=Device("nmos", 100.0, 0.6, 10),
        diode=Device("pmos", 100.0, 0.6, 10), pmirror=Device("pmos", 100.0, 4.0, 10),
        nmirror=Device("nmos", 100.0, 4.0, 10), pswitch=Device("pmos", 10.0, 0.4, 1),
        nswitch=Device("nmos", 10.0, 0.45, 1), preset=Device("pmos", 10.0, 0.45, 1),
        varactor=Device("pmos", 100.0, 3.0, 10), pstack=Device("pmos", 10.0, 1.0, 1),
        nstack=Device("nmos", 4.0, 1.0, 1))
    x = np.round(np.arange(0, 1.8 + 1e-9, 0.002), 9)
    gate_values = {
        "ids": 1e-4 * x ** 2 + 1e-12, "gm": 2e-4 * x, "gds": np.full_like(x, 1e-6), "vdss": np.full_like(x, 0.1),
        "sid": 1.6e-20 * 2e-4 * x, "cgg": np.full_like(x, 100e-15), "cgs": np.full_like(x, 50e-15),
        "cgd": np.zeros_like(x), "cgb": np.full_like(x, 50e-15), "cgsol": np.full_like(x, 10e-15),
        "cgdol": np.full_like(x, 10e-15), "cjs": np.full_like(x, 20e-15), "cjd": np.full_like(x, 20e-15)}
    level_x = np.round(np.arange(0, 3.3 + 1e-9, 0.01), 9)
    level_values = {
        "ids": np.zeros_like(level_x), "gm": np.zeros_like(level_x), "gds": np.full_like(level_x, 1e-3),
        "vdss": np.zeros_like(level_x), "sid": np.zeros_like(level_x), "cgg": np.full_like(level_x, 12e-15),
        "cgs": np.full_like(level_x, 5e-15), "cgd": np.full_like(level_x, 5e-15), "cgb": np.zeros_like(level_x),
        "cgsol": np.full_like(level_x, 1e-15), "cgdol": np.full_like(level_x, 1e-15),
        "cjs": np.full_like(level_x, 2e-15), "cjd": np.full_like(level_x, 2e-15)}
    varactor_gate = np.round(np.arange(-1.0, 1.8 + 1e-9, 0.005), 9)
    varactor_body = np.round(np.arange(0.35, 0.95 + 1e-9, 0.05), 9)
    shape = (len(varactor_body), len(varactor_gate))
    varactor = {quantity: np.zeros(shape) for quantity in devices.QUANTITIES}
    varactor.update(cgs=np.full(shape, 10e-15), cgd=np.full(shape, 10e-15), cgsol=np.full(shape, 10e-15),
                    cgdol=np.full(shape, 10e-15), cgb=np.full(shape, 400e-15), cjs=np.full(shape, 15e-15),
                    cjd=np.full(shape, 15e-15))
    return Data(where=where, bench=bench,
                gate={role: dict(gate_values) for role in devices.GATE_ROLES}, gate_x=x,
                level={role: dict(level_values) for role in devices.LEVEL_ROLES}, level_x=level_x,
                varactor=varactor, varactor_gate=varactor_gate, varactor_body=varactor_body,
                mim=(151.6e-15, 1354.8e-15), noise={})


def synthetic_sizes():
    """Round sizes on the synthetic sweeps, every switch 10 um and a 1:1:2:6 bank of 20,000 um"""
    sizes = csa.pinned_sizes()
    sizes.update(mp1_w=100.0, mn1_w=100.0, mp2_w=100.0, mn2_w=100.0, mdf_w=100.0, mdc_w=100.0, mrf_w=10.0,
                 mrd_w=5.0, mrc_w=10.0, mrcd_w=5.0, sd4_w=100.0, sg4_w=100.0, sg3_w=20.0, sg2_w=10.0, hold_w=1.0,
                 v1_w=2000.0, v2_w=2000.0, v3_w=4000.0, v4_w=12000.0, mks_w=100.0, mkn_w=100.0, mksc_w=100.0,
                 mknc_w=100.0, mksw_w=10.0, mknw_w=10.0, men50_w=10.0, men500_w=10.0, mpre_w=10.0, mpred_w=5.0,
                 msf_w=10.0, msc_w=10.0, mb7_w=100.0, cc_w=10.0, cc_l=10.0)
    return sizes


@pytest.fixture
def fixed_cox(monkeypatch):
    """Cox L of 10 fF per um, so the synthetic share is the feedback per um over 10 fF"""
    monkeypatch.setattr(csa, "cox_per_um", lambda length: 10e-15)


# Pure formulas
def test_coupling_ratio_and_capacitor():
    assert formulas.coupling_ratio(0.9e-12, 0.35e-12) == pytest.approx(0.72, rel=1e-3)
    assert formulas.coupling_capacitor(0.72, 0.35e-12) == pytest.approx(0.9e-12, rel=1e-3)
    assert formulas.series(0.9e-12, 0.35e-12) == pytest.approx(0.252e-12, rel=1e-3)


def test_amplifier_gm_adds_the_coupled_share():
    assert formulas.amplifier_gm(0.53e-3, 0.81e-3, 0.72) == pytest.approx(1.1132e-3, rel=1e-4)


def test_combined_noise_of_two_devices():
    # (0.53 mS x 5.3 nV)^2 + (0.81 mS x 3.9 nV)^2 over 1.1132 mS
    hand = math.sqrt((0.53e-3 * 5.3e-9) ** 2 + (0.81e-3 * 3.9e-9) ** 2) / 1.1132e-3
    assert hand == pytest.approx(3.8e-9, rel=0.02)
    assert formulas.combined_noise(0.53e-3, 5.3e-9, 0.81e-3, 3.9e-9, 0.72) == pytest.approx(hand, rel=1e-6)


def test_white_enc_at_one_point():
    # 4.6 nV/sqrt(Hz) x 1.1 pF / sqrt(55 ns) = 2.158e-17 C = 134.7 e-
    assert formulas.white_enc(4.6e-9, 1.1e-12, 55e-9) / Q == pytest.approx(134.7, rel=1e-3)


def test_frozen_charge_at_85_c():
    # sqrt(1.380649e-23 x 358.15 K x 1.04 pF) = 7.171e-17 C = 447.6 e-
    assert formulas.frozen_charge(85, 1.04e-12) / Q == pytest.approx(447.6, rel=1e-3)
    assert formulas.frozen_voltage(85, 1e-12) == pytest.approx(70.32e-6, rel=1e-3)


def test_reset_part_keeps_the_cds_fraction():
    # (12/55)(1 - exp(-55/12)) = 0.2160
    assert formulas.cds_fraction(12e-9, 55e-9) == pytest.approx(0.2160, rel=1e-3)
    assert formulas.reset_enc(85, 1.04e-12, 12e-9, 55e-9) / Q == pytest.approx(0.2160 * 447.6, rel=2e-3)


def test_refresh_part_at_one_point():
    # 70.32 uV x 0.8/1.0 x 2 pF x exp(-2) = 15.23 fC = 95.0 e-
    value = formulas.refresh_enc(85, 1e-12, 0.8e-3, 1.0e-3, 2e-12, 20e-9, 10e-9)
    assert value / Q == pytest.approx(70.32e-6 * 0.8 * 2e-12 * math.exp(-2) / Q, rel=1e-3)
    assert value / Q == pytest.approx(95.0, rel=5e-3)


def test_quadrature_sum():
    assert formulas.quadrature(3.0, 4.0, 12.0) == pytest.approx(13.0)


def test_loop_time_constant():
    # 5.45 pF / (0.96 mS x 0.32) = 17.74 ns
    assert formulas.loop_time_constant(5.45e-12, 0.96e-3, 0.32) == pytest.approx(17.74e-9, rel=1e-3)


def test_reset_decay_against_two_a_over_b():
    # a = (6 pF / 1 mS)(5 kohm x 2 pF) = 60 ns^2, b = 6 ns + 5 kohm x 0.6 pF = 9 ns
    a, b = formulas.reset_quadratic(6e-12, 1e-3, 5e3, 2e-12, 0.6e-12)
    assert a == pytest.approx(60e-18, rel=1e-9)
    assert b == pytest.approx(9e-9, rel=1e-9)
    assert formulas.decay_time(a, b) == pytest.approx(2 * 60 / 9 * 1e-9, rel=1e-9)


def test_reset_decay_of_an_overdamped_loop():
    # a = 2 ns^2, b = 10 ns: time constants (10 +- sqrt(92))/2, the slow one 9.796 ns
    assert formulas.decay_time(2e-18, 10e-9) == pytest.approx(9.7958e-9, rel=1e-4)
    assert formulas.decay_time(0.0, 10e-9) == pytest.approx(10e-9)


def test_reset_resistance_meets_the_limit():
    limit = 48e-9 / math.log(100)
    resistance = csa.reset_resistance_for(limit, 6e-12, 1e-3, 2e-12, 0.6e-12)
    decay = formulas.decay_time(*formulas.reset_quadratic(6e-12, 1e-3, resistance, 2e-12, 0.6e-12))
    assert decay == pytest.approx(limit, rel=1e-6)


def test_switch_drop_is_current_times_resistance():
    assert formulas.switch_drop(80.0, 263e-6) == pytest.approx(21.04e-3)


def test_bias_currents_from_the_mirror_ratios():
    # 16/4 units carry IBIAS, the 8/4 halves 1.25 uA into vcp, vcn and vrefn, a 4/4 quarter into vckp
    currents = csa.bias_currents(csa.DESIGN, csa.pinned_sizes())
    assert currents == pytest.approx({"mb1": 2.5e-6, "mb2": 2.5e-6, "mb3": 2.5e-6, "mb5": 1.25e-6, "mb8": 1.25e-6,
                                      "mb10": 1.25e-6, "mb12": 0.625e-6}, rel=1e-9)

    # A wider MB2 raises pbias and every PMOS copy with it
    wider = csa.bias_currents(csa.DESIGN, dict(csa.pinned_sizes(), mb2_w=32.0))
    assert wider["mb3"] == pytest.approx(5e-6)
    assert wider["mb10"] == pytest.approx(2.5e-6)
    assert wider["mb12"] == pytest.approx(0.625e-6)


def test_supply_over_both_frames():
    # 35 + 2.5 + (2.5 + 3 x 1.25 + 0.625) + 30 x 48.0/202.2 = 51.50 uA, and 30 x 55.6/222.4 = 7.5 uA of IK at 4.5 MHz
    sizes = csa.pinned_sizes()
    worst = csa.supply(csa.DESIGN, sizes, 48.0e-9, 202.2e-9)
    nominal = csa.supply(csa.DESIGN, sizes, 55.6e-9, 222.4e-9)
    assert worst["branches"] == pytest.approx(6.875e-6, rel=1e-9)
    assert worst["ik"] == pytest.approx(30e-6 * 48.0 / 202.2, rel=1e-9)
    assert worst["total"] == pytest.approx(51.4967e-6, rel=1e-5)
    assert nominal["total"] == pytest.approx(51.875e-6, rel=1e-9)
    assert worst["total"] == pytest.approx(sum(v for k, v in worst.items() if k != "total"), rel=1e-9)

    # A 95 uA boost over 16 ns of the 222.4 ns frame adds 6.83 uA
    boosted = csa.supply(csa.DESIGN, dict(sizes, ik_boost=95e-6), 55.6e-9, 222.4e-9)
    assert boosted["boost"] == pytest.approx(6.8345e-6, rel=1e-4)


def test_boost_at_the_coarse_diode_density():
    # 30 uA x 360/120 = 90 uA, over 16 ns of 222.4 and 202.2 ns
    result = derive.derive_boost(csa.DESIGN, csa.pinned_sizes())
    assert result["matched"] == pytest.approx(90e-6)
    assert result["costs"] == pytest.approx([6.475e-6, 7.122e-6], rel=1e-3)

    # (58 - 51.50) uA / (16/202.2) = 82 uA, rounded down to 80 uA
    assert result["boost"] == pytest.approx(80e-6)


def test_bias_widths_from_the_current_ratios():
    # 200 um x 1.25/35 = 7.14 um, 30/2.5 = 12 units of 16 um, and the drawn 7.14 um replica gives 35 uA
    result = derive.derive_bias(csa.DESIGN, csa.pinned_sizes())
    assert result["mb7"] == pytest.approx(7.14286, rel=1e-4)
    assert result["mks"] == pytest.approx(192.0)
    assert result["mkn"] == pytest.approx(192.0)
    assert result["input"] == pytest.approx(35.01e-6, rel=1e-3)
    assert result["ik"] == pytest.approx(30e-6)


def test_mismatch_sigma_of_one_device():
    # 10 /V x 7 mV um over 10 um = 0.7 %, with 0.5 % um over 10 um in quadrature
    assert formulas.mismatch_sigma(10.0, 0.007, 0.0, 100.0) == pytest.approx(0.007)
    assert formulas.mismatch_sigma(10.0, 0.007, 0.005, 100.0) == pytest.approx(math.hypot(0.007, 0.0005))

    # 3 nm on a 6 um width and a 4 um length
    assert formulas.mismatch_sigma(10.0, 0.0, 0.0, 24.0, 0.003, 0.003, 6.0, 4.0) == pytest.approx(
        math.hypot(0.0005, 0.00075))


def test_oxide_capacitance_of_the_pmos_card():
    assert formulas.oxide_capacitance(6.945e-9) * 1e3 == pytest.approx(4.97, rel=2e-3)


def test_swing_for_a_constant_capacitance():
    voltage = 1.5 - np.arange(0, 1.0, 0.001)
    capacitance = np.full_like(voltage, 2e-12)
    assert formulas.swing_for_charge(voltage, capacitance, 1e-12) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(ValueError, match="holds"):
        formulas.swing_for_charge(voltage, capacitance, 3e-12)


def test_bisection_finds_the_smallest_width():
    assert csa.bisect_width(lambda width: width >= 37.3, 1.0, 1000.0, 60) == pytest.approx(37.3, rel=1e-9)
    assert csa.bisect_width(lambda width: False) is None


def test_decoder_selects_the_bank():
    sizes = csa.pinned_sizes()
    assert [csa.selected(mode) for mode in csa.MODES] == [
        ("V1",), ("V1", "V2"), ("V1", "V2", "V3"), ("V1", "V2", "V3", "V4")]
    assert [csa.selected_width(sizes, mode) for mode in csa.MODES] == [150.0, 283.0, 550.0, 1350.0]

    # 437.7 fC over 150 um and 4.377 pC over 1,350 um
    assert csa.charge_per_um(sizes, 0) == pytest.approx(2.918e-15, rel=1e-3)
    assert csa.charge_per_um(sizes, 3) == pytest.approx(3.242e-15, rel=1e-3)
    assert csa.ratio_widths(csa.DESIGN, 1000.0) == {"v1_w": 100.0, "v2_w": 100.0, "v3_w": 200.0, "v4_w": 600.0}


def test_every_size_is_pinned():
    design = dict(csa.DESIGN, mdf_w=None)
    with pytest.raises(csa.SizingError, match="mdf_w"):
        csa.pinned_sizes(design)


# Figures on synthetic sweeps
def test_operating_point_scales_with_width():
    data = synthetic_data()
    point = csa.gate_point(data, "input", 50.0, 35e-6)
    assert point["v"] == pytest.approx(math.sqrt(0.7), rel=1e-4)
    assert point["gm"] == pytest.approx(0.5 * 2e-4 * math.sqrt(0.7), rel=1e-3)
    assert csa.gate_capacitance(point) == pytest.approx(60e-15)


def test_levels_and_static_swing(fixed_cox):
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = csa.corner_levels(data, csa.DESIGN, sizes)
    assert levels.inp == pytest.approx(3.3 - math.sqrt(0.35), rel=1e-4)
    assert levels.baseline == pytest.approx(levels.inp - math.sqrt(0.30), rel=1e-4)
    assert levels.feedback == pytest.approx(0.4e-15)
    assert levels.share == pytest.approx(0.04)

    # Q/C for a constant capacitance
    charge = physics.full_charge(3) / 20000
    assert csa.static_swing(levels, csa.charge_per_um(sizes, 3)) == pytest.approx(charge / 0.4e-15, rel=1e-6)
    assert csa.static_gain_ratio(levels, charge) == pytest.approx(1.0)


def test_input_capacitance_is_the_sum_of_its_parts(fixed_cox):
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = csa.corner_levels(data, csa.DESIGN, sizes)
    for mode in csa.MODES:
        for reset in (False, True):
            parts = csa.input_capacitance(data, csa.DESIGN, sizes, levels, mode, reset)
            assert parts["total"] == pytest.approx(sum(v for k, v in parts.items() if k != "total"))

    # Add mode 2 by hand: bank 2,000, 2,000, 4,000 and 12,000 um, switches 10 um per 16 fF whole and 8 fF a side
    # The coupled gate holds 120 fF of MN1, the 8 fF side of the off refresh switch and the 8 fF channel of
    # its 5 um dummy, which is on while PRE is low.
    # The reset switches put the off MRF and MRC sides and the on MRD and MRCD channels of 5 um on IN.
    parts = csa.input_capacitance(data, csa.DESIGN, sizes, levels, 2)
    cc = 1.5e-15 * 100 + 2 * 40e-18 * 20
    side, whole = 8e-15, 16e-15
    hand = (150e-15 + 120e-15 + formulas.series(cc, 136e-15) + 0.3e-15 * 8000 + side * 10 + 0.4e-15 * 8000
            + 2 * side + (side + whole / 2 + side + whole / 2))
    assert parts["injection"] == pytest.approx(2 * side, abs=0)
    assert parts["coupled"] == pytest.approx(formulas.series(cc, 136e-15), rel=1e-9, abs=0)
    assert parts["reset_switches"] == pytest.approx(2 * side + whole, rel=1e-6, abs=0)
    assert parts["total"] == pytest.approx(hand, rel=1e-6, abs=0)

    # Put the on MRF's channel on IN during reset, and both sides of the off MRD
    reset = csa.input_capacitance(data, csa.DESIGN, sizes, levels, 2, reset=True)
    assert reset["reset_switches"] == pytest.approx(whole + side + side + whole / 2, rel=1e-6)

    # Count V4, the on SD4 and the off hold switch of D4 in mode 3
    parts = csa.input_capacitance(data, csa.DESIGN, sizes, levels, 3)
    assert parts["v4_sd4"] == pytest.approx(0.3e-15 * 12000 + whole * 10 + side / 10, rel=1e-6)


def test_out_capacitance_and_loop(fixed_cox):
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = csa.corner_levels(data, csa.DESIGN, sizes)

    # Short both diodes by their clamps outside reset
    # OUT then holds the 16 fF channels of both 10 um clamps and the 8 fF OUTS or OUTSC sides of the off MRF,
    # MKSW and MRC, beside the off sides of SG2 to SG4 and of the sink switch.
    parts = csa.out_capacitance(data, csa.DESIGN, sizes, levels, 0)
    assert parts["depletion"] == pytest.approx(4e-15 * 2000, abs=0)
    assert parts["diode_gate"] == 0.0
    assert parts["switches"] == pytest.approx((8 + 16 + 80 + 8 + 2 * 16 + 3 * 8) * 1e-15, rel=1e-6, abs=0)
    assert parts["drains"] == pytest.approx(60e-15, abs=0)
    assert parts["p4"] == 0.0
    assert parts["total"] == pytest.approx(sum(v for k, v in parts.items() if k != "total"), abs=0)

    # Tie OUTS to IN during reset, with the sink switch on, MSF off and MSC still on
    reset = csa.out_capacitance(data, csa.DESIGN, sizes, levels, 0, reset=True)
    assert reset["diode_gate"] == pytest.approx(130e-15, abs=0)
    assert reset["switches"] == pytest.approx((8 + 16 + 80 + 16 + 16 + 8 + 8) * 1e-15, rel=1e-6, abs=0)

    # Add a P4 capacitor only to the reset load of modes 0 to 2
    assert csa.out_capacitance(data, csa.DESIGN, sizes, levels, 0, reset=True, p4=1e-12)["p4"] == 1e-12
    assert csa.out_capacitance(data, csa.DESIGN, sizes, levels, 0, p4=1e-12)["p4"] == 0.0
    assert csa.out_capacitance(data, csa.DESIGN, sizes, levels, 3, reset=True, p4=1e-12)["p4"] == 0.0


def test_switch_drops_per_mode(fixed_cox):
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = csa.corner_levels(data, csa.DESIGN, sizes)

    # SG4 and SD4 at 100 ohm each carry 6/10 of 437.7 uA in mode 3
    peak = physics.full_charge(3) / 10e-9
    assert csa.drops(data, csa.DESIGN, sizes, levels, 3) == pytest.approx(0.6 * peak * 200.0, rel=1e-6)
    assert csa.drops(data, csa.DESIGN, sizes, levels, 0) == 0.0

    # SG2 at 1 kohm carries half of mode 1's peak
    assert csa.drops(data, csa.DESIGN, sizes, levels, 1) == pytest.approx(
        0.5 * physics.full_charge(1) / 10e-9 * 1000.0, rel=1e-6)

    # Take each switch alone at its largest share: 43.77 uA in SG2 and SG3, 262.6 uA in SG4 and SD4
    each = csa.switch_drops(data, csa.DESIGN, sizes, levels)
    assert each["sg2"] == pytest.approx(43.77e-3, rel=1e-3)
    assert each["sg3"] == pytest.approx(43.77e-3, rel=1e-3)
    assert each["sg4"] == pytest.approx(26.26e-3, rel=1e-3)
    assert each["sd4"] == pytest.approx(26.26e-3, rel=1e-3)


def test_switches_derived_for_their_drop(fixed_cox):
    # 20 mV at 43.78 uA needs 456.9 ohm, 21.89 um of a 1 kohm 10 um switch, and 76.15 ohm at 262.65 uA 131.33 um
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = {"typ": csa.corner_levels(data, csa.DESIGN, sizes)}
    result = derive.derive_switches({"typ": data}, csa.DESIGN, sizes, levels)
    assert result["sg2"]["width"] == pytest.approx(21.89, abs=0.011)
    assert result["sd4"]["width"] == pytest.approx(131.33, abs=0.011)


def test_cascode_levels_from_the_bias_stacks(fixed_cox):
    # 1.25 uA in 5.71 of 100 um gives sqrt(1.25/5.71) V in MB9 and again in MB4
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = csa.corner_levels(data, csa.DESIGN, sizes)
    coupled = csa.gate_point(data, "coupled", 100.0, 35e-6)
    result = csa.cascode_levels(data, csa.DESIGN, sizes, levels, coupled)
    drop = 2 * math.sqrt(1.25 / 5.71)
    assert result["pcascode_drop"] == pytest.approx(drop, rel=1e-3, abs=0)
    assert result["pcascode_gate"] == pytest.approx(3.3 - drop, rel=1e-3, abs=0)
    assert result["input_vsd"] == pytest.approx(drop - math.sqrt(0.35), rel=1e-3, abs=0)

    # MB11 with 7.14 of 100 um and MB6 with 2 of the 4 um stack at 1.25 uA, MB7 with 100 um at 2.5 uA
    assert result["ncascode_gate"] == pytest.approx(math.sqrt(1.25 / 7.14) + math.sqrt(0.025), rel=1e-3, abs=0)
    assert result["replica"] == pytest.approx(math.sqrt(0.0125), rel=1e-3, abs=0)

    # MB13 under VDD and MB14 with 64 of the 10 um stack, then MB17 with 8 and MB18 with 2 of 100 um
    assert result["source_cascode_gate"] == pytest.approx(3.3 - math.sqrt(1.25 / 5.71) - math.sqrt(1.25 / 640),
                                                         rel=1e-3, abs=0)
    assert result["sink_cascode_gate"] == pytest.approx(math.sqrt(1.25 / 8) + math.sqrt(1.25 / 2), rel=1e-3, abs=0)

    # MN1 0.3 V above its rest sinks 79.5 uA, so MN2 needs 0.892 V plus 0.1 V of vdsat and 0.1 V of margin
    assert result["sink_peak"] == pytest.approx(1e-4 * (math.sqrt(0.35) + 0.3) ** 2, rel=1e-3)
    assert result["ncascode_required"] == pytest.approx(math.sqrt(0.35) + 0.5, rel=1e-3)


def test_ik_mismatch_of_the_four_devices():
    # All four run at 15.625 uA per 100 um, gm/Id = 2/0.3953 = 5.060 /V on the square law
    # MKS 0.0337, MB3 0.0897, MKN 0.0448 and MB2 0.1361 uA, 0.1724 uA together
    data = synthetic_data()
    mismatch = {("pmos", "delvto"): 0.0045, ("pmos", "factuo"): 0.004, ("nmos", "delvto"): 0.007,
                ("nmos", "factuo"): 0.005, ("pmos", "dw"): 3e-9, ("pmos", "dl"): 3e-9, ("nmos", "dw"): 3e-9,
                ("nmos", "dl"): 3e-9}
    sigma, parts = csa.ik_mismatch(data, csa.DESIGN, csa.pinned_sizes(), mismatch)
    assert parts["MKS"] == pytest.approx(0.0337e-6, rel=2e-3, abs=0)
    assert parts["MB3"] == pytest.approx(0.0897e-6, rel=2e-3, abs=0)
    assert parts["MKN"] == pytest.approx(0.0448e-6, rel=2e-3, abs=0)
    assert parts["MB2"] == pytest.approx(0.1361e-6, rel=2e-3, abs=0)
    assert sigma == pytest.approx(0.1724e-6, rel=2e-3, abs=0)

    # Scale W and L of the four by 0.1724/0.2, and so their areas by its square, to meet the budget
    result = derive.derive_units({"typ": data}, csa.DESIGN, csa.pinned_sizes(), mismatch)
    assert result["scale"] == pytest.approx(0.1724 / 0.2, rel=2e-3)
    assert result["ik_ratio"] == pytest.approx(12.0)


def test_ik_headroom_with_saturated_cascodes(fixed_cox):
    # MKSC at 30 uA in 100 um sits sqrt(0.3) V above vckp, its 10 um switch drops 30 mV at 1 kohm
    data = synthetic_data()
    sizes = synthetic_sizes()
    levels = csa.corner_levels(data, csa.DESIGN, sizes)
    cascodes = csa.cascode_levels(data, csa.DESIGN, sizes, levels, csa.gate_point(data, "coupled", 100.0, 35e-6))
    room = csa.ik_headroom(data, csa.DESIGN, sizes, levels, cascodes)
    source = cascodes["source_cascode_gate"] + math.sqrt(0.3)
    sink = cascodes["sink_cascode_gate"] - math.sqrt(0.3)
    assert room["sink_node"] == pytest.approx(sink, rel=1e-3)
    assert room["mkn"] == pytest.approx(sink - 0.1, rel=1e-3)
    assert room["mksc"] == pytest.approx(source - (levels.inp + 0.03) - 0.1, rel=1e-3)
    assert room["mks"] == pytest.approx(3.3 - source - 0.1, rel=1e-3)
    assert room["gm_id"][0] == pytest.approx(2 / math.sqrt(0.3), rel=1e-3)


def test_corner_figures_on_synthetic_sweeps(fixed_cox):
    data = synthetic_data()
    sizes = synthetic_sizes()
    design = dict(csa.DESIGN, v1_before=1000.0)
    figures, modes = csa.evaluate_corner(data, design, sizes, p4=1e-12)

    # 1 kohm of MRF and the 100 um diode at 30 uA
    assert figures["reset_resistance"] == pytest.approx(1000.0 + 1 / (2e-4 * math.sqrt(0.3) + 1e-6), rel=1e-3)

    # Mode 0 with 1,000 um of V1 holds 437.7 fC at 0.4 fF per um
    assert figures["mode0_before"] == pytest.approx(physics.full_charge(0) / 1000 / 0.4e-15, rel=1e-6)
    assert figures["injection"][0] == pytest.approx(1.5e-15 * 5.77 ** 2 + 2 * 40e-18 * 2 * 5.77, rel=1e-6)
    for mode, values in modes.items():
        ct = values["ct"]["total"]
        assert values["feedback"] == pytest.approx(values["cf0"] / ct)
        assert values["loop_tau"] == pytest.approx(values["c_out"]["total"] / (figures["gm"] * values["feedback"]))
        assert values["swing"] == pytest.approx(values["static_swing"] + values["drop"])
        assert values["enc_white"] == pytest.approx(figures["en"] * ct / math.sqrt(55e-9) / Q)
        assert values["enc"] == pytest.approx(math.hypot(values["enc_white"], values["enc_reset"],
                                                         values["enc_refresh"]))
        electrons = physics.electrons_per_photon(physics.MODE_ENERGY_EV[mode])
        assert values["enc_photons"] == pytest.approx(values["enc"] / electrons)

        # Keep the loop of a constant capacitance at full input
        assert values["full"]["beta"] == pytest.approx(values["feedback"], rel=1e-9)
        assert values["full"]["tau"] == pytest.approx(values["loop_tau"], rel=1e-9)

        # Slow the reset in modes 0 to 2 with the P4 capacitor
        extra = 1e-12 if mode != 3 else 0.0
        reset = values["c_out_reset"]["total"]
        assert values["c_out_p4"]["total"] == pytest.approx(reset + extra)
        assert values["reset_tau_p4"] == pytest.approx(formulas.decay_time(*formulas.reset_quadratic(
            reset + extra, figures["gm"], figures["reset_resistance"], values["ct_reset"]["total"], values["cf0"])))


def test_full_step_of_a_linear_loop(fixed_cox):
    # Linear input pair, 0.1 mS each at 35 uA, coupling 0.5: G = 0.15 mS
    # With Cin = 1 pF, Cf = 0.8 pF and Cload = 0.5 pF the loop is first order:
    # tau = (Cload (Cin + Cf) + Cin Cf) / (G Cf) = 14.17 ns and OUT ends at -437.7 fC / 0.8 pF.
    data = synthetic_data()
    linear = {role: dict(values, ids=1e-4 * data.gate_x) for role, values in data.gate.items()}
    data = Data(**{**data.__dict__, "gate": linear})
    sizes = dict(synthetic_sizes(), v1_w=2000.0)
    levels = csa.corner_levels(data, csa.DESIGN, sizes)
    levels.curve = csa.VaractorCurve(gate=levels.curve.gate, feedback=np.full_like(levels.curve.gate, 0.4e-15),
                                     depletion=np.full_like(levels.curve.gate, 0.1e-15),
                                     junction=levels.curve.junction)
    ct = {"total": 1.8e-12, "feedback": 0.8e-12}
    c_out = {"total": 0.5e-12, "depletion": 0.2e-12}
    step = csa.full_step(data, csa.DESIGN, sizes, levels, 0, ct, c_out, 0.5, {"v": 0.35})

    tau = (0.5 * 1.8 + 1.0 * 0.8) * 1e-24 / (1.5e-4 * 0.8e-12)
    source = physics.full_charge(0) / 10e-9
    final = physics.full_charge(0) / 0.8e-12
    lag = tau * (source * 0.8e-12 / 1.7e-24 + source / 0.8e-12) * (1 - math.exp(-10e-9 / tau))
    assert tau == pytest.approx(14.17e-9, rel=1e-3)
    assert step["end"] == pytest.approx(-final, rel=1e-3)
    assert step["peak"] == pytest.approx(final, rel=1e-3)
    assert step["in_peak"] == pytest.approx(0.8 / 1.8 * lag, rel=1e-3)
    assert step["settle"] == pytest.approx(10e-9 + tau * math.log(lag / (0.01 * final)), abs=0.05e-9)


def test_mim_side_gives_the_value():
    data = synthetic_data()
    area, edge = csa.mim_coefficients(data)
    assert area == pytest.approx(1.5e-15, rel=1e-6)
    assert edge == pytest.approx(40e-18, rel=1e-6)
    side = csa.mim_side(data, 0.9e-12)
    assert csa.mim_value(data, side) == pytest.approx(0.9e-12, rel=1e-9)


def test_design_bench_draws_the_reference_fingers():
    figures = {"input_vsd": 0.7, "coupled_vds": 0.65, "vdd": 3.3, "in": 2.63, "baseline": 1.94,
               "ik_headroom": {"sink_node": 0.7}, "replica": 0.62, "input_vsg": 0.67, "coupled_vgs": 0.62}
    bench = csa.picked_bench(csa.DESIGN, csa.pinned_sizes(), figures)
    assert bench.input == Device("pmos", 160.0, 0.6, 1)
    assert bench.coupled == Device("nmos", 200.0, 0.6, 14)
    assert bench.varactor == Device("pmos", 800.0, 3.0, 1)
    assert bench.pmirror == Device("pmos", 192.0, 4.0, 12)
    assert bench.nmirror == Device("nmos", 192.0, 4.0, 12)
    assert bench.pstack == Device("pmos", 32.0, 1.0, 1)
    assert bench.nstack == Device("nmos", 2.0, 1.0, 1)
    assert bench.pmirror_drop == pytest.approx(0.67)


def test_sizes_file_reads_back(tmp_path):
    table = csa.device_table()
    path = tmp_path / "csa_sizes.toml"
    path.write_text(report.sizes_toml(table))
    assert csa.load_sizes(path) == table
    assert csa.load_sizes(path)["MN1"] == {"model": "sg13_hv_nmos", "w": 200.0, "l": 0.6, "ng": 14}
    assert csa.load_sizes(path)["gate"]["nand2"]["MNA"]["w"] == 2.0


# Reference netlist that the schematic is drawn from
REFERENCE = """\
* CSA reference netlist for the schematic
.subckt inv a y vdd vss
MN y a vss vss sg13_hv_nmos w=1u l=0.45u
MP y a vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends
.subckt nor2 a b y vdd vss
MNA y a vss vss sg13_hv_nmos w=1u l=0.45u
MNB y b vss vss sg13_hv_nmos w=1u l=0.45u
MPA m a vdd vdd sg13_hv_pmos w=4u l=0.4u
MPB y b m vdd sg13_hv_pmos w=4u l=0.4u
.ends
.subckt nand2 a b y vdd vss
MNA y a m vss sg13_hv_nmos w=2u l=0.45u
MNB m b vss vss sg13_hv_nmos w=2u l=0.45u
MPA y a vdd vdd sg13_hv_pmos w=2u l=0.4u
MPB y b vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends

.subckt csa in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd vss
MB1C ibias ibias nbias vss sg13_hv_nmos w=4u l=0.6u
MB1 nbias nbias vss vss sg13_hv_nmos w=16u l=4u
CIB nbias vss cap_cmim w=81.65u l=81.65u
CIK ibias vss cap_cmim w=18.26u l=18.26u
MB3 pb1 pbias vdd vdd sg13_hv_pmos w=16u l=4u
MB3C pbias vckp pb1 vdd sg13_hv_pmos w=10.67u l=0.6u
MB2C pbias ibias ib2 vss sg13_hv_nmos w=4u l=0.6u
MB2 ib2 nbias vss vss sg13_hv_nmos w=16u l=4u
CPB pbias vdd cap_cmim w=36.51u l=36.51u
MB9 cpx cpx vdd vdd sg13_hv_pmos w=5.71u l=0.6u
MB4 vcpd vcpd cpx vdd sg13_hv_pmos w=5.71u l=0.6u
MB8 vcpd nbias vss vss sg13_hv_nmos w=8u l=4u
RCP vcpd vcp vss rppd w=0.5u l=40u b=0
CCP vcp vdd cap_cmim w=36.51u l=36.51u
MB10 vcnd pbias vdd vdd sg13_hv_pmos w=8u l=4u
MB6 vcnd vcnd cnx vss sg13_hv_nmos w=2u l=1u
MB11 cnx cnx vss vss sg13_hv_nmos w=7.14u l=0.6u
RCN vcnd vcn vss rppd w=0.5u l=40u b=0
CCN vcn vss cap_cmim w=51.64u l=51.64u
MB13 ckx ckx vdd vdd sg13_hv_pmos w=2.86u l=0.6u
MB14 vckp vckp ckx ckx sg13_hv_pmos w=32u l=1u
MB12 vckp nbias vss vss sg13_hv_nmos w=4u l=4u
CCK vckp vdd cap_cmim w=18.26u l=18.26u
MB5 vrefn pbias vdd vdd sg13_hv_pmos w=8u l=4u
MB7 vrefn vrefn vss vss sg13_hv_nmos w=7.14u l=0.6u
CVR vrefn vss cap_cmim w=57.74u l=57.74u
MP1 np in vdd vdd sg13_hv_pmos w=160u l=0.6u
MP2 out vcp np vdd sg13_hv_pmos w=80u l=0.6u
MN2 out vcn nn vss sg13_hv_nmos w=100u l=0.6u
MN1 nn gn vss vss sg13_hv_nmos w=200u l=0.6u ng=14
CC in gn cap_cmim w=24.5u l=24.5u
MPRE gn pre vrefn vss sg13_hv_nmos w=8u l=0.45u
MPRED gn preb gn vss sg13_hv_nmos w=3.5u l=0.45u
MV1 in out in vdd sg13_hv_pmos w=150u l=3u
MV2 in b2 in vdd sg13_hv_pmos w=133u l=3u
MHG2 b2 t1 vdd vdd sg13_hv_pmos w=1u l=0.4u
MSG2 b2 t1 out vss sg13_hv_nmos w=10u l=0.45u
MV3 in b3 in vdd sg13_hv_pmos w=267u l=3u
MHG3 b3 t2 vdd vdd sg13_hv_pmos w=1u l=0.4u
MSG3 b3 t2 out vss sg13_hv_nmos w=10u l=0.45u
MV4 d4 b4 d4 vdd sg13_hv_pmos w=800u l=3u
MHG4 b4 t3 vdd vdd sg13_hv_pmos w=1u l=0.4u
MSG4 b4 t3 out vss sg13_hv_nmos w=30u l=0.45u
MHD4 d4 t3 vdd vdd sg13_hv_pmos w=1u l=0.4u
MSD4 d4 t3b in vdd sg13_hv_pmos w=60u l=0.4u
MRD in rst in vdd sg13_hv_pmos w=2.5u l=0.45u
MRF in rstb outs vdd sg13_hv_pmos w=3u l=0.45u
MDF out out outs outs sg13_hv_pmos w=120u l=0.6u
MSF outs rst out vdd sg13_hv_pmos w=2u l=0.45u
MRCD in rstc in vdd sg13_hv_pmos w=8u l=0.45u
MRC in rstcb outsc vdd sg13_hv_pmos w=16u l=0.45u
MDC out out outsc outsc sg13_hv_pmos w=360u l=0.6u
MSC outsc rstc out vdd sg13_hv_pmos w=4u l=0.45u
MKS ks1 pbias vdd vdd sg13_hv_pmos w=192u l=4u ng=12
MKSC ks2 vckp ks1 vdd sg13_hv_pmos w=128u l=0.6u
MKSW outs rstb ks2 vdd sg13_hv_pmos w=16u l=0.4u
MKNW out rst kn2 vss sg13_hv_nmos w=8u l=0.45u
MKNC kn2 ibias kn1 vss sg13_hv_nmos w=48u l=0.6u
MKN kn1 nbias vss vss sg13_hv_nmos w=192u l=4u ng=12
MHT50 top50 en50 vdd vdd sg13_hv_pmos w=1u l=0.4u
C50 top50 bot50 cap_cmim w=5.77u l=5.77u
MBS50 bot50 en50b vss vss sg13_hv_nmos w=1u l=0.45u
MEN50 top50 en50b in vdd sg13_hv_pmos w=2u l=0.4u
MBI50 bot50 en50 inj vss sg13_hv_nmos w=2u l=0.45u
MHT500 top500 en500 vdd vdd sg13_hv_pmos w=1u l=0.4u
C500 top500 bot500 cap_cmim w=18.26u l=18.26u
MBS500 bot500 en500b vss vss sg13_hv_nmos w=1u l=0.45u
MEN500 top500 en500b in vdd sg13_hv_pmos w=4u l=0.4u
MBI500 bot500 en500 inj vss sg13_hv_nmos w=4u l=0.45u
XINV8 pre preb vdd vss inv
XNOR1 m0 m1 t1b vdd vss nor2
XINV1 t1b t1 vdd vss inv
XNAND1 m0 m1 t3b vdd vss nand2
XINV4 t3b t3 vdd vss inv
XINV2 m1 t2b vdd vss inv
XINV3 t2b t2 vdd vss inv
XINV5 rstc rstcb vdd vss inv
XINV6 en50 en50b vdd vss inv
XINV7 en500 en500b vdd vss inv
.ends
"""


def reference_devices():
    """Devices of the reference netlist: the csa subcircuit and the gate subcircuits"""
    devices_by_name, gates, current = {}, {}, None
    for line in REFERENCE.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            continue
        if words[0] == ".ends":
            current = None
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        if words[0].startswith("X"):
            devices_by_name[words[0]] = {"gate": words[-1]}
            continue
        model = [word for word in words if "=" not in word][-1]
        entry = {"model": model, "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u"))}
        if "ng" in values:
            entry["ng"] = int(values["ng"])
        if current == "csa":
            devices_by_name[words[0]] = entry
        else:
            gates.setdefault(current, {})[words[0]] = entry
    return devices_by_name, gates


def test_device_table_holds_every_reference_device():
    devices_by_name, gates = reference_devices()
    table = csa.device_table()
    assert len(devices_by_name) == 79
    for name, entry in devices_by_name.items():
        assert table.get(name) == entry, name
    assert table["gate"] == gates
    assert set(table) == set(devices_by_name) | {"gate"}


def test_table_columns_are_fixed_width():
    text = report.table("title", [("a", 6, ".2f"), ("b", 4, "")], [(1.0, "x"), (math.inf, "yy")])
    lines = text.splitlines()
    assert lines[1:3] == ["title", "     a     b"]
    assert lines[4] == "  1.00     x"
    assert lines[5] == "     -    yy"


# Kit and ngspice errors
def test_missing_pdk_root_names_the_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        devices.kit_root()


def test_missing_kit_names_the_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="do not exist"):
        devices.mismatch_coefficients()


def test_failed_run_raises_with_the_log(tmp_path):
    bench = csa.reference_bench(csa.DESIGN)
    broken = Bench(**{**bench.__dict__, "input": Device("nokit", 100.0, 0.6, 10)})
    with pytest.raises(KitError, match="ngspice failed at typ"):
        devices.run(broken, TYP, tmp_path)


# One kit run at typ
PLAN = Bench(
    input=Device("pmos", 160.0, 0.6, 16), coupled=Device("nmos", 200.0, 0.6, 14),
    pcascode=Device("pmos", 80.0, 0.6, 1), ncascode=Device("nmos", 100.0, 0.6, 1),
    diode=Device("pmos", 120.0, 0.6, 1), pmirror=Device("pmos", 192.0, 4.0, 12),
    nmirror=Device("nmos", 192.0, 4.0, 12), pswitch=Device("pmos", 10.0, 0.4, 1),
    nswitch=Device("nmos", 10.0, 0.45, 1), preset=Device("pmos", 10.0, 0.45, 1),
    varactor=Device("pmos", 105.0, 3.0, 6), pstack=Device("pmos", 64.0, 1.0, 1),
    nstack=Device("nmos", 2.0, 1.0, 1), input_vsd=0.7, coupled_vds=0.65, replica_level=0.62,
    noise=NoiseBias(35e-6, 0.67, 0.62, 10e6))


@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    return devices.run(PLAN, TYP, tmp_path_factory.mktemp("sizing_typ"))


def test_input_device_sets_in(typ_run):
    point = csa.gate_point(typ_run, "input", 160.0, 35e-6)
    assert 0.55 < point["v"] < 0.8
    assert point["v"] == pytest.approx(typ_run.noise["servo_vsg"], abs=3e-3)
    assert typ_run.noise["servo_ip"] == pytest.approx(35e-6, rel=1e-3)


def test_input_device_is_below_weak_inversion_gm(typ_run):
    # gm/Id cannot exceed q/(n k T) with n = 1.3, about 29.7 /V at 27 C
    ceiling = 1 / (1.3 * formulas.thermal_voltage(27))
    assert ceiling == pytest.approx(29.7, rel=0.01)
    point = csa.gate_point(typ_run, "input", 160.0, 35e-6)
    assert 10 < point["gm"] / point["ids"] < ceiling

    # The loop needs 0.53 mS at typ
    assert point["gm"] == pytest.approx(0.53e-3, rel=0.03)


def test_white_noise_against_kt_over_gm(typ_run):
    # en^2 = 4 k T gamma / gm with gamma between 0.4 and 2
    point = csa.gate_point(typ_run, "input", 160.0, 35e-6)
    four_kt = 4 * formulas.BOLTZMANN * formulas.kelvin(27)
    en = typ_run.noise["en_input"]
    assert math.sqrt(four_kt * 0.4 / point["gm"]) < en < math.sqrt(four_kt * 2 / point["gm"])
    assert en == pytest.approx(math.sqrt(point["sid"]) / point["gm"], rel=0.15)


def test_varactor_share_against_cox(typ_run):
    # Cox W L from the card's 6.945 nm of oxide is 14.9 fF per um at L = 3 um
    cox = formulas.oxide_capacitance(devices.oxide_thickness("pmos")) * 3.0 * 1e-12
    assert cox == pytest.approx(14.91e-15, rel=2e-3)
    inp = 3.3 - csa.gate_point(typ_run, "input", 160.0, 35e-6)["v"]
    curve = csa.varactor_curve(typ_run, 3.3 - inp)
    baseline = -csa.gate_point(typ_run, "diode", 120.0, 30e-6)["v"]
    share = curve.at(baseline)[0] / cox
    assert 0.015 < share < 0.05

    # Deep inversion holds most of Cox W L, accumulation only the overlaps
    assert 0.7 < curve.at(-1.8)[0] / cox < 1.05
    assert 0.25e-15 < curve.at(0.6)[0] < 0.45e-15


def test_mim_squares_against_the_card(typ_run):
    # 1.5 fF/um2 and 40 aF/um: 151.6 fF for 10 um, 1354.8 fF for 30 um
    assert typ_run.mim[0] == pytest.approx(151.6e-15, rel=0.01)
    assert typ_run.mim[1] == pytest.approx(1354.8e-15, rel=0.01)


def test_switch_on_resistance_is_below_the_diode(typ_run):
    # A 10/0.4 um PMOS switch at IN conducts far better than the 120 um diode's 1/gm
    inp = 3.3 - csa.gate_point(typ_run, "input", 160.0, 35e-6)["v"]
    switch = csa.switch_point(typ_run, "pswitch_on", 10.0, inp)
    diode = csa.gate_point(typ_run, "diode", 120.0, 30e-6)
    assert 100 < switch["resistance"] < 1 / diode["gm"]
    assert 2.5e-15 * 10 < switch["whole"] < 4e-15 * 10

    # The 0.45 um reset switch is longer and conducts less
    assert csa.switch_point(typ_run, "preset_on", 10.0, inp)["resistance"] > switch["resistance"]


def test_pmos_cascode_gate_at_typ(typ_run):
    # MB9 sits at MP1's own Vsg, 5.71 um at 1.25 uA against 160 um at 35 uA
    replica = csa.gate_point(typ_run, "input", 5.71, 1.25e-6, length=0.6)
    assert replica["v"] == pytest.approx(csa.gate_point(typ_run, "input", 160.0, 35e-6)["v"], abs=1e-3)

    # MB4 has its well on VDD, so the body effect lifts its Vsg well above the replica's
    stack = csa.gate_point(typ_run, "pcascode", 5.71, 1.25e-6, length=0.6)
    assert 0.15 < stack["v"] - replica["v"] < 0.45

    # Together they put vcp about 1.64 V below VDD
    assert replica["v"] + stack["v"] == pytest.approx(1.64, abs=0.03)

    # MB7 and MB11 sit at MN1's own Vgs, one finger at a fourteenth of its current and 7.14 um at 1.25 uA
    replica = csa.gate_point(typ_run, "coupled", 200.0 / 14, 2.5e-6, length=0.6)
    assert replica["v"] == pytest.approx(csa.gate_point(typ_run, "coupled", 200.0, 35e-6)["v"], abs=1e-6)
    replica = csa.gate_point(typ_run, "coupled", 7.14, 1.25e-6, length=0.6)
    assert replica["v"] == pytest.approx(csa.gate_point(typ_run, "coupled", 200.0, 35e-6)["v"], abs=1e-3)


def test_sink_cascode_holds_mkn_at_its_own_gate_level(typ_run):
    # MB1C runs at the density of MKNC, so MKN's drain sits at the Vgs of MB1 and of MKN itself
    vckn = (csa.gate_point(typ_run, "nmirror", 16.0, 2.5e-6, length=4.0)["v"]
            + csa.gate_point(typ_run, "ncascode", 4.0, 2.5e-6, length=0.6)["v"])
    drain = vckn - csa.gate_point(typ_run, "ncascode", 48.0, 30e-6, length=0.6)["v"]
    assert drain == pytest.approx(csa.gate_point(typ_run, "nmirror", 192.0, 30e-6, length=4.0)["v"], abs=1e-3)


def test_sweep_length_must_match(typ_run):
    with pytest.raises(csa.SizingError, match="L = 4.0 um"):
        csa.gate_point(typ_run, "pmirror", 6.0, 2.5e-6, length=1.0)


def test_picked_table_at_typ(typ_run):
    datas = {"typ": typ_run}
    sizes = csa.pinned_sizes()
    mismatch = devices.mismatch_coefficients()
    derived = derive.derive(datas, csa.DESIGN, sizes, mismatch)
    results = {"typ": csa.evaluate_corner(typ_run, csa.DESIGN, sizes, mismatch, derived["p4"]["value"])}
    picks = {pick.item: pick for pick in derive.picked(csa.DESIGN, sizes, derived, results)}

    # Show every size of the design with its own derivation where it has one
    assert picks["MP1"].size == "160/0.6"
    assert picks["MN1"].size == "200/0.6 ng=14"
    assert picks["MB7"].derived == "7.14/0.6"
    assert picks["MRD"].derived == "1.5/0.45"
    assert picks["MRCD"].derived == "8/0.45"
    assert picks["MP2"].derived == "160/0.6"
    assert picks["MV1"].size == "150/3"
    assert picks["CP4"].size == "none"
    assert picks["IK boost"].derived == "80 uA"
    assert picks["MB9 MB13"].derived == "5.71/0.6"
    assert picks["MB11"].derived == "7.14/0.6"
    assert picks["MKS"].size == "192/4 ng=12"
    assert picks["MKSC"].derived == "-"
    assert picks["MDF"].row == "gain_ratio"
    names = " ".join(picks)
    for name in csa.device_table():
        if name != "gate" and not name.startswith("X"):
            assert name in names, name
