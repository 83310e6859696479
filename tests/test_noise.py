"""CSA noise run"""

import math

import pytest

from bagstrand import noise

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


@pytest.mark.xfail(strict=True, reason="listed miss: the frame transient of the noise run still refreshes inside "
                   "RST, so IN ends P1 44 mV from its reset level at slow_hot")
def test_in_sits_at_its_p1_level(slow_hot):
    assert abs(slow_hot.point["in_v"] - slow_hot.frame["in_p1"]) <= noise.LEVEL_TOLERANCE


@pytest.mark.xfail(strict=True, reason="listed miss: the frame transient of the noise run still refreshes inside "
                   "RST, so OUT ends P1 35 mV from its reset level at slow_hot")
def test_out_sits_at_its_p1_level(slow_hot):
    assert abs(slow_hot.point["out_v"] - slow_hot.frame["out_p1"]) <= noise.LEVEL_TOLERANCE


@pytest.mark.xfail(strict=True, reason="listed miss: held at the reset levels of the old refresh order, the "
                   "branch carries 30.9 uA at slow_hot, 12% under the 35 uA of the decoupled refresh level")
def test_input_pmos_carries_the_branch_current(slow_hot):
    assert slow_hot.point["pmos_ua"] * 1e-6 == pytest.approx(noise.BRANCH, rel=noise.BRANCH_TOLERANCE)


def test_input_devices_carry_most_of_the_noise(slow_hot):
    assert slow_hot.input_share > noise.INPUT_SHARE


def test_input_noise_matches_the_single_devices(slow_hot):
    assert slow_hot.input_en == pytest.approx(slow_hot.combined_en, rel=noise.COMBINATION_TOLERANCE)


def test_schematic_referral_ratio_is_ct_over_ct_minus_ca(slow_hot):
    referral = slow_hot.referral
    assert referral.ratio == pytest.approx(referral.expected_ratio, rel=TOLERANCE)


def test_white_enc_is_a_positive_number(slow_hot):
    print(f"white ENC at slow_hot in mode 2: {slow_hot.enc_electrons:.1f} e-, {slow_hot.enc_photons:.4f} photon")
    assert math.isfinite(slow_hot.enc_photons) and slow_hot.enc_photons > 0


def test_header_joins_names_with_spaces():
    line = " frequency onoise_xdut.xrcp.nr1_body 1/f noise onoise_xdut.xmp1.nsg13_hv_pmos v(out)"
    assert noise.header_names(line) == ["frequency", "onoise_xdut.xrcp.nr1_body 1/f noise",
                                        "onoise_xdut.xmp1.nsg13_hv_pmos", "v(out)"]


def test_header_of_plain_names():
    assert noise.header_names(" frequency v(in) v(out)") == ["frequency", "v(in)", "v(out)"]
