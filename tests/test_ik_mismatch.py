"""IK mismatch of the schematic against the sizing"""

import dataclasses
from pathlib import Path

import pytest

from bagstrand.sizing import csa, devices, ik_mc, mismatch

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / ik_mc.NETLIST


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    return ik_mc.check(NETLIST, tmp_path_factory.mktemp("ik_mc"))


def test_samples_agree_with_the_estimate(checked):
    comparison = checked.comparison
    assert comparison.count == ik_mc.SAMPLES
    assert comparison.holds, comparison.describe()


def test_estimate_at_twice_the_area_fails(checked):
    planted = mismatch.estimate(checked.data, csa.DESIGN, csa.pinned_sizes(), devices.mismatch_coefficients(),
                                area=2.0)
    assert planted.sigma == pytest.approx(checked.estimate.sigma / 2 ** 0.5, rel=1e-3)
    comparison = ik_mc.compare(checked.samples, planted)
    assert not comparison.within, comparison.describe()


def test_doubled_threshold_gains_fail(checked):
    # Doubling every threshold gain doubles the prediction that the samples follow
    parts = tuple(dataclasses.replace(part, threshold_gain=2 * part.threshold_gain) for part in checked.estimate.parts)
    comparison = ik_mc.compare(checked.samples, dataclasses.replace(checked.estimate, parts=parts))
    assert not comparison.tracks, comparison.describe()


def test_band_of_forty_samples_excludes_a_factor_of_two():
    # chi-square with 39 degrees of freedom at 0.5% and 99.5% is 19.996 and 65.476
    low, high = ik_mc.band(40)
    assert low == pytest.approx((19.996 / 39) ** 0.5, rel=1e-3)
    assert high == pytest.approx((65.476 / 39) ** 0.5, rel=1e-3)
    assert 0.5 < low < 1 < high < 2


def test_missing_netlist_fails_with_one_message(tmp_path, capsys):
    missing = tmp_path / "nokit.spice"
    assert ik_mc.main(["--netlist", str(missing), "--out", str(tmp_path / "run")]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == [f"ik check failed: netlist {missing} is missing"]


def test_sample_without_current_fails_with_one_message(tmp_path, monkeypatch, capsys):
    # Drop the sink current from the sample decks only
    original = ik_mc.deck

    def without_sink(where, netlist, levels=None, seed=None):
        text = original(where, netlist, levels, seed)
        return text.replace("print ik_source ik_sink", "print ik_source") if levels else text

    monkeypatch.setattr(ik_mc, "deck", without_sink)
    assert ik_mc.main(["--out", str(tmp_path), "--samples", "1", "--netlist", str(NETLIST)]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == ["ik check failed: sample 1 printed no ik_sink"]


def test_sample_log_without_current_fails():
    with pytest.raises(ik_mc.CheckError, match="^sample 7 printed no ik_source,"):
        ik_mc.read_sample("ik_sink = 3.0e-05\n", 7)


def test_probe_netlist_adds_outs_as_last_port():
    text = ik_mc.probe_netlist(NETLIST)
    assert ".subckt csa_probe in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd vss outs\n" in text
    assert "\n.subckt csa " not in text


def test_mirror_parts_match_the_mirror_table(checked):
    sigma, parts = csa.ik_mismatch(checked.data, csa.DESIGN, csa.pinned_sizes(), devices.mismatch_coefficients())
    for name, value in parts.items():
        assert checked.estimate.part(name).sigma == pytest.approx(value, rel=1e-9), name

    # MB1 feeds both sides at one density, and the cascodes add under 2% each
    assert checked.estimate.part("MB1").sigma == pytest.approx(0.0, abs=1e-15)
    for name in ("MKSC", "MB3C", "MKNC", "MB2C", "MB1C"):
        assert checked.estimate.part(name).sigma < 0.02 * checked.estimate.sigma, name
    assert checked.estimate.sigma == pytest.approx(sigma, rel=1e-3)


def test_area_factor_meets_the_budget(checked):
    factor = checked.estimate.area_factor()
    scaled = mismatch.estimate(checked.data, csa.DESIGN, csa.pinned_sizes(), devices.mismatch_coefficients(),
                               area=factor)
    assert scaled.sigma == pytest.approx(csa.DESIGN["mismatch_max"], rel=1e-9)
