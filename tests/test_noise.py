"""CSA noise run"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from bagstrand import noise, physics

BOLTZMANN = 1.380649e-23
ROOM = 300.15

IDEAL = """{% extends "csa_noise.sp" %}
{% block models %}
.temp 27
{% endblock %}
{% block amplifier %}
* Ideal amplifier with its own input capacitance
* The resistor sits between the input capacitance and the sensing node,
* which draws no current, so its noise is a series source inside Ca.
CAMP amp_in 0 {{ amplifier }}
RNOISE amp_in sense {{ resistance }}
GAMP out 0 sense 0 {{ transconductance }}
ROUT out 0 {{ output }} noisy=0
CFEEDBACK in out {{ feedback }}
{% endblock %}
{% block operating_point %}
{% endblock %}
{% block coupled_gate %}{% endblock %}
"""

AMPLIFIER = 500e-15
FEEDBACK = 250e-15
RESISTANCE = 1e3
TOLERANCE = 0.02
SIGNAL_TOLERANCE = 0.05
WHITE_TOLERANCE = 0.3
TAU = noise.TAU

NETLIST_HEAD = """* amplifier named as xschem names it
.subckt csa in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd vss
XMP1 np in vdd vdd sg13_hv_pmos w=160u l=0.6u ng=1 m=1
XMN1 nn gn vss vss sg13_hv_nmos w=200u l=0.6u
+ ng=14 m=1
XCC in gn cap_cmim w=24.5u l=24.5u m=1
XMPRE gn pre vrefn vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMRF in rstb outs vdd sg13_hv_pmos w=3u l=0.45u ng=1 m=1
XMV1 in out in vdd sg13_hv_pmos w=150u l=3u ng=1 m=1
"""


def ideal_run(folder):
    """Ideal amplifier through the bench's own analyses"""
    template = noise.template_environment().from_string(IDEAL)
    deck = template.render(**noise.bench_values(
        corner=noise.CORNERS["typ"], offset=0, amplifier=AMPLIFIER, resistance=RESISTANCE,
        transconductance=10e-3, output=1e8, feedback=FEEDBACK))
    noise.run_ngspice(deck, folder, "ideal")
    return noise.refer(folder)


def test_referral_ratio_on_ideal_amplifier(tmp_path):
    referral = ideal_run(tmp_path)
    total = noise.SENSOR + AMPLIFIER + FEEDBACK
    expected = total / (total - AMPLIFIER)
    print(f"ideal amplifier: charge {referral.charge_en * 1e9:.3f} nV/sqrt(Hz), "
          f"series {referral.series_en * 1e9:.3f} nV/sqrt(Hz), ratio {referral.ratio:.4f} "
          f"against Ct/(Ct - Ca) = {expected:.4f}")
    assert referral.ratio == pytest.approx(expected, rel=TOLERANCE)
    assert referral.expected_ratio == pytest.approx(expected, rel=TOLERANCE)


def test_ideal_amplifier_capacitances_are_read_back(tmp_path):
    referral = ideal_run(tmp_path)
    assert referral.total == pytest.approx(noise.SENSOR + AMPLIFIER + FEEDBACK, rel=TOLERANCE)
    assert referral.amplifier == pytest.approx(AMPLIFIER, rel=TOLERANCE)
    assert referral.feedback == pytest.approx(FEEDBACK, rel=TOLERANCE)


def test_charge_referral_gives_the_resistor_noise(tmp_path):
    referral = ideal_run(tmp_path)
    thermal = math.sqrt(4 * BOLTZMANN * ROOM * RESISTANCE)
    print(f"ideal amplifier: {referral.charge_en * 1e9:.3f} against {thermal * 1e9:.3f} nV/sqrt(Hz)")
    assert referral.charge_en == pytest.approx(thermal, rel=TOLERANCE)


def test_roles_found_by_connection(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST_HEAD + ".ends\n")
    _, _, body, _ = noise.read_amplifier(path)
    roles = noise.find_roles(body)
    assert (roles.pmos.name, roles.nmos.name, roles.coupling.name) == ("XMP1", "XMN1", "XCC")
    assert (roles.gate, roles.refresh, roles.fine) == ("gn", "vrefn", "outs")
    assert "ng=14" in roles.nmos.parameters


def test_copy_splits_the_amplifier_input(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST_HEAD + ".ends\n")
    copy, _ = noise.probe_copy(path)
    assert "vdd vss amp_in gn vrefn" in copy
    assert "XMP1 np amp_in vdd vdd" in copy
    assert "XCC amp_in gn cap_cmim" in copy
    assert "XMV1 in out in vdd" in copy


def test_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(noise.NoiseError, match="netlist .* is missing"):
        noise.run(netlist=tmp_path / "absent.spice", folder=tmp_path)


def test_netlist_without_input_device_stops_the_run(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST_HEAD.replace("XMP1 np in", "XMP1 np inb") + ".ends\n")
    with pytest.raises(noise.NoiseError, match="0 PMOS with its gate on in"):
        noise.run(netlist=path, folder=tmp_path)


def test_failed_ngspice_run_stops_the_run(tmp_path):
    assert noise.NETLIST.is_file(), f"the schematic netlist {noise.NETLIST} is missing: run make schematic"
    path = tmp_path / "csa.spice"
    text = noise.NETLIST.read_text()
    broken = text.replace("nbias nbias vss vss sg13_hv_nmos", "nbias nbias vss vss nosuchcell", 1)
    assert broken != text
    path.write_text(broken)
    with pytest.raises(noise.NoiseError, match="ngspice failed on .*frame.sp"):
        noise.run(netlist=path, folder=tmp_path)


@pytest.fixture(scope="module")
def slow_hot(tmp_path_factory):
    assert noise.NETLIST.is_file(), f"the schematic netlist {noise.NETLIST} is missing: run make schematic"
    result = noise.run("slow_hot", 2, folder=tmp_path_factory.mktemp("noise"))
    print()
    print(noise.report(result))
    return result


def test_in_sits_at_its_p1_level(slow_hot):
    assert abs(slow_hot.point["in_v"] - slow_hot.frame["in_p1"]) <= noise.LEVEL_TOLERANCE


def test_out_sits_at_its_p1_level(slow_hot):
    assert abs(slow_hot.point["out_v"] - slow_hot.frame["out_p1"]) <= noise.LEVEL_TOLERANCE


def test_input_pmos_carries_the_branch_current(slow_hot):
    branch = slow_hot.frame["branch_p3_ua"]
    assert slow_hot.point["pmos_ua"] == pytest.approx(branch, rel=noise.BRANCH_TOLERANCE)


def test_branch_sits_near_the_design_current_at_slow_hot(slow_hot):
    assert slow_hot.frame["branch_p3_ua"] * 1e-6 == pytest.approx(noise.BRANCH, rel=noise.BRANCH_TOLERANCE)


def test_bench_checks_pass_at_slow_hot(slow_hot):
    assert all(passed for _, passed, _ in noise.bench_checks(slow_hot))


def test_signal_agrees_with_a_transient_charge(slow_hot, tmp_path):
    """CDS amplitude of five photons in two frame runs against the charge transfer's figure"""
    copy, roles = noise.probe_copy(noise.NETLIST)
    (tmp_path / "csa_probe.spice").write_text(copy)
    setting = noise.corner_setting("slow_hot")
    amplitude = {}
    for photons in (0, 5):
        deck = noise.frame_deck(tmp_path / "csa_probe.spice", setting.models, setting.supply, 2, roles, photons)
        log = noise.run_ngspice(deck, tmp_path, f"frame{photons}")
        amplitude[photons] = noise.read_figures(log, noise.FRAME_FIGURES)["cds_plain_v"]
    charge = 5 * physics.photon_charge(physics.mode_energy(2))
    transient = (amplitude[5] - amplitude[0]) / charge
    print(f"signal at slow_hot in mode 2: {transient * noise.ELECTRON * 1e6:.4f} uV/e- in the transient, "
          f"{slow_hot.signal * noise.ELECTRON * 1e6:.4f} uV/e- from the charge transfer")
    assert transient == pytest.approx(slow_hot.signal, rel=SIGNAL_TOLERANCE)


def test_refresh_kick_is_small_and_positive(slow_hot):
    assert 0 < slow_hot.frame["gate_step_v"] < 0.05
    assert 100e-15 < slow_hot.gate_capacitance < 5e-12


def test_input_devices_carry_most_of_the_noise(slow_hot):
    assert slow_hot.input_share > noise.INPUT_SHARE


def test_input_noise_matches_the_single_devices(slow_hot):
    assert slow_hot.input_en == pytest.approx(slow_hot.combined_en, rel=noise.COMBINATION_TOLERANCE)


def test_schematic_referral_ratio_is_ct_over_ct_minus_ca(slow_hot):
    referral = slow_hot.referral
    assert referral.ratio == pytest.approx(referral.expected_ratio, rel=TOLERANCE)


def test_white_enc_is_a_positive_number(slow_hot):
    print(f"white ENC at slow_hot in mode 2: {slow_hot.white_electrons:.1f} e-, {slow_hot.white_photons:.4f} photon")
    assert math.isfinite(slow_hot.white_photons) and slow_hot.white_photons > 0


def test_header_joins_names_with_spaces():
    line = " frequency onoise_xdut.xrcp.nr1_body 1/f noise onoise_xdut.xmp1.nsg13_hv_pmos v(out)"
    assert noise.header_names(line) == ["frequency", "onoise_xdut.xrcp.nr1_body 1/f noise",
                                        "onoise_xdut.xmp1.nsg13_hv_pmos", "v(out)"]


def test_header_of_plain_names():
    assert noise.header_names(" frequency v(in) v(out)") == ["frequency", "v(in)", "v(out)"]


# CDS signal and sampled terms from a charge transfer

FEEDBACK_CAP = 200e-15
LOOP = 15e-9


def grid():
    return np.logspace(3, 9, 241)


def integrator(frequency, loop=0.0):
    omega = 2 * np.pi * frequency
    return -1 / (1j * omega * FEEDBACK_CAP * (1 + 1j * omega * loop))


def time_domain_cds(loop, width, arrival):
    """P1 mean minus P3 mean of a one-pole integrator's answer to a charge, by brute force"""
    time = np.linspace(-20e-9, 3 * TAU, 400001)
    delivered = np.clip((time - arrival) / width, 0, 1) if width else (time >= arrival).astype(float)
    output = np.zeros_like(time)
    if loop:
        # Follow the delivered charge through the pole
        dt = time[1] - time[0]
        decay = math.exp(-dt / loop)
        for index in range(1, len(time)):
            output[index] = output[index - 1] * decay + delivered[index] * (1 - decay)
    else:
        output = delivered
    output = -output / FEEDBACK_CAP
    first = (time >= 0) & (time < TAU)
    third = (time >= 2 * TAU) & (time < 3 * TAU)
    return output[first].mean() - output[third].mean()


def test_ideal_integrator_signal_is_one_over_cf():
    frequency = grid()
    assert noise.signal_per_charge(frequency, integrator(frequency)) == pytest.approx(1 / FEEDBACK_CAP, rel=0.005)


def test_one_pole_signal_against_the_time_domain():
    frequency = grid()
    signal = noise.signal_per_charge(frequency, integrator(frequency, LOOP))
    assert signal == pytest.approx(time_domain_cds(LOOP, noise.PULSE, TAU), rel=0.01)


def test_charge_at_the_release_keeps_the_one_pole_fraction():
    frequency = grid()
    released = noise.signal_per_charge(frequency, integrator(frequency, LOOP), width=0, arrival=0)
    kept = released / noise.signal_per_charge(frequency, integrator(frequency, LOOP), width=0)
    assert kept == pytest.approx(noise.kept_fraction(LOOP), rel=0.01)
    assert noise.kept_fraction(LOOP) == pytest.approx(LOOP / TAU * (1 - math.exp(-TAU / LOOP)))


def test_longer_loop_keeps_more_reset_noise():
    assert noise.kept_fraction(5e-9) < noise.kept_fraction(20e-9)


@pytest.mark.parametrize("loop", [0.0, -1e-9, float("nan")])
def test_kept_fraction_refuses_a_bad_loop(loop):
    with pytest.raises(noise.NoiseError, match="loop time constant"):
        noise.kept_fraction(loop)


def test_loop_time_constant_of_one_pole():
    frequency = grid()
    assert noise.loop_time_constant(frequency, integrator(frequency, LOOP)) == pytest.approx(LOOP, rel=0.02)


def test_loop_time_constant_refuses_a_flat_gain():
    frequency = grid()
    with pytest.raises(noise.NoiseError, match="within 3 dB"):
        noise.loop_time_constant(frequency, integrator(frequency))


@pytest.mark.parametrize("bottom, top, refused", [
    (0.0099 / TAU, 1e9, False), (0.0101 / TAU, 1e9, True), (1e3, 20.2 / TAU, False), (1e3, 19.8 / TAU, True)])
def test_signal_needs_a_grid_that_spans_the_weighting(bottom, top, refused):
    frequency = np.logspace(math.log10(bottom), math.log10(top), 200)
    if refused:
        with pytest.raises(noise.NoiseError, match="does not span"):
            noise.signal_per_charge(frequency, integrator(frequency))
    else:
        assert noise.signal_per_charge(frequency, integrator(frequency)) > 0


def test_signal_refuses_a_garbled_transfer():
    frequency = grid()
    transfer = integrator(frequency)
    transfer[10] = np.nan
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.signal_per_charge(frequency, transfer)
    with pytest.raises(noise.NoiseError, match="rising frequencies"):
        noise.signal_per_charge(frequency[::-1], integrator(frequency[::-1]))


# Checks of the operating point

def fake_result(in_error, out_error, current, branch=35.0):
    point = {"in_v": 2.5 + in_error, "out_v": 1.9 + out_error, "pmos_ua": current}
    frame = {"in_p1": 2.5, "out_p1": 1.9, "branch_p3_ua": branch}
    roles = SimpleNamespace(names={"xmp1": "XMP1"})
    return SimpleNamespace(point=point, frame=frame, inputs={"pmos": "xmp1"},
                           name=lambda instance: roles.names.get(instance, instance))


@pytest.mark.parametrize("in_error, out_error, current, passed", [
    (0.0099, 0.0, 35.0, True), (0.0101, 0.0, 35.0, False), (-0.0101, 0.0, 35.0, False),
    (0.0, 0.0099, 35.0, True), (0.0, -0.0101, 35.0, False),
    (0.0, 0.0, 38.4, True), (0.0, 0.0, 38.6, False), (0.0, 0.0, 31.6, True), (0.0, 0.0, 31.4, False)])
def test_bench_checks_around_their_limits(in_error, out_error, current, passed):
    found = noise.bench_checks(fake_result(in_error, out_error, current))
    assert all(ok for _, ok, _ in found) == passed


@pytest.mark.parametrize("current, branch", [(35.0, 0.0), (0.0, 35.0)])
def test_bench_check_refuses_a_branch_without_current(current, branch):
    found = noise.bench_checks(fake_result(0.0, 0.0, current, branch))
    assert not all(ok for _, ok, _ in found)


SIGNOFF = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_MODE", "SIGNOFF_VDD", "SIGNOFF_TEMP",
           "SIGNOFF_CORNER")


def signoff_settings(monkeypatch, tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_MODE": "2", "SIGNOFF_VDD": "3.135", "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": "slow_hot"}
    values.update(changes)
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    for name, value in values.items():
        if value is not None:
            monkeypatch.setenv(name, value)


def test_signoff_settings_are_read(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path, SIGNOFF_SEED="7")
    setting, mode, netlist, folder = noise.setting_from_signoff()
    assert (mode, setting.supply, setting.name) == (2, 3.135, "slow_hot_sample7")
    assert setting.temperature == pytest.approx(358.15)
    assert setting.models == [f".include {(tmp_path / 'header.spice').resolve()}"]


@pytest.mark.parametrize("name, value, match", [
    ("SIGNOFF_MODE", None, "SIGNOFF_MODE is not set"), ("SIGNOFF_MODE", "4", "expected 0, 1, 2 or 3"),
    ("SIGNOFF_MODE", "two", "not a number"), ("SIGNOFF_VDD", "3.1x", "not a number"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "does not exist")])
def test_signoff_settings_refused(monkeypatch, tmp_path, name, value, match):
    signoff_settings(monkeypatch, tmp_path, **{name: value})
    with pytest.raises(noise.NoiseError, match=match):
        noise.setting_from_signoff()


def test_command_without_signoff_settings_fails(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["--signoff"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "is not set" in captured.err


@pytest.fixture(scope="module")
def mode3(tmp_path_factory):
    assert noise.NETLIST.is_file(), f"the schematic netlist {noise.NETLIST} is missing: run make schematic"
    return noise.run("typ", 3, folder=tmp_path_factory.mktemp("noise3"), devices=False)


def test_white_part_matches_en_ct_over_root_tau_in_mode_3(mode3):
    print(f"typ mode 3: weighted series noise {mode3.series_electrons:.1f} e-, en Ct/sqrt(tau) "
          f"{mode3.white_electrons:.1f} e-")
    assert mode3.series_electrons == pytest.approx(mode3.white_electrons, rel=WHITE_TOLERANCE)


def test_figures_are_finite_and_named(mode3):
    values = dict(noise.figures(mode3))
    assert set(values) >= {"enc_photons", "series_e", "reset_e", "refresh_e", "tau_loop_ns"}
    assert all(math.isfinite(value) for value in values.values())
    assert values["enc_photons"] * mode3.electrons_per_photon == pytest.approx(values["enc_e"])
