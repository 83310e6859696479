"""Injection measure tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from bagstrand import physics, spice
from bagstrand.measure import csa
from test_csa_benches import header, measured
from test_measure import (GARBLES, NAMES, NS, PEDESTAL, Bench, Frame, compress, edit_row, generate, pwl, refused,
                          run, window)

ROOT = Path(__file__).resolve().parent.parent
DATA = "csa_tran.txt"
INJECTION = ("v(inj)", "v(en50)", "v(en500)")

# Kit terms of cap_cmim at typ, copied by hand from cornerCAP.lib and capacitors_mod.lib
AREA = 1.5e-15
PERIMETER = 40e-18
SIDES = {"50": 5.77, "500": 18.26}
KNEE = 100
PHOTON = physics.photon_charge(physics.MODE_ENERGY_EV[3])

# Frames of the deck from the settling frame on, as sensor counts and injection steps
SEQUENCE = (1300, 1250, 1450, "500", 1450, 1250, 0, 132, "50", 147)
NETLIST = """.subckt csa in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd vss
XC50 top50 bot50 cap_cmim w=5.77u l=5.77u m=1
XMEN50 top50 en50b in vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XC500 top500 bot500 cap_cmim w=18.26u l=18.26u m=1
.ends
"""


def hand_capacitance(side):
    """Square cap_cmim from the kit's area and perimeter terms, sides in um"""
    return AREA * side * side + 2 * PERIMETER * 2 * side


def drawn_count(label):
    return hand_capacitance(SIDES[label]) * csa.INJECTION_STEP / PHOTON


def transfer(count):
    """Compressing CDS against photons"""
    return PEDESTAL + compress(count, KNEE)


def step_cds(label, error, sequence):
    """CDS that the measure's line between the nearest measured counts reads as a given error in percent

    A bench without a count on one side gets the transfer's own CDS.
    """
    count = drawn_count(label) * (1 + error / 100)
    counts = {entry for entry in sequence[1:] if isinstance(entry, int) and entry > 0}
    below = [number for number in counts if number <= drawn_count(label)]
    above = [number for number in counts if number > drawn_count(label)]
    if not below or not above:
        return transfer(count)
    low, high = max(below), min(above)
    return transfer(low) + (count - low) * (transfer(high) - transfer(low)) / (high - low)


def inject_bench(errors, sequence=SEQUENCE):
    frames = []
    for entry in sequence:
        if isinstance(entry, int):
            frames.append(Frame(photons=entry, step=transfer(entry) if entry else PEDESTAL, settle_tau=1 * NS))
        else:
            frames.append(Frame(step=step_cds(entry, errors[entry], sequence), settle_tau=1 * NS))
    return Bench(frames)


def inject_columns(errors=None, sequence=SEQUENCE, stop=None, step=csa.INJECTION_STEP, delay=0.0, enables=()):
    """Columns of a synthetic inject bench

    Each step frame has its enable from the previous frame's RST rise to its own, and INJ from the
    start of P2 to 4 ns into its reset. enables adds windows (label, start, stop) of an enable.
    """
    errors = errors or {"50": 1.0, "500": -3.0}
    bench = inject_bench(errors, sequence)
    columns = generate(bench, stop)
    times, plans = columns["time"], bench.timing
    end = times[-1] + 1.0
    inject = [(0.0, 0.0), (end, 0.0)]
    lines = {label: [(0.0, 0.0), (end, 0.0)] for label in ("50", "500")}
    for number, entry in enumerate(sequence):
        if isinstance(entry, str):
            plan = plans[number]
            inject += window(plan["p2"][0] + delay, plan["rst"][0] + 4 * NS, step)
            lines[entry] += window(plans[number - 1]["rst"][0], plan["rst"][0], bench.vdd)
    for label, start, finish in enables:
        lines[label] += window(start, finish, bench.vdd)
    columns["v(inj)"] = pwl(times, inject)
    for label, corners in lines.items():
        columns[f"v(en{label})"] = np.minimum(pwl(times, corners), bench.vdd)
    return columns, bench


def write(path, columns, names=None):
    """ngspice wrdata layout with the injection columns"""
    names = names or {}
    keys = [*NAMES, *INJECTION]
    table = np.column_stack([columns[key] for key in keys])
    lines = ["".join(f" {names.get(key, key):<15}" for key in keys)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST)
    return path


def inject_file(folder, **options):
    columns, _ = inject_columns(**options)
    return write(folder / DATA, columns)


def read_figures(capsys, path, netlist):
    code = run(path, "inject", "--netlist", str(netlist))
    captured = capsys.readouterr()
    assert code == 0, captured.err
    return {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}


def inject_refused(capsys, path, netlist, match):
    return refused(capsys, path, "inject", "--netlist", str(netlist), match=match)


# Drawn capacitance

def test_drawn_capacitance_from_kit(netlist):
    drawn = csa.drawn_capacitances(netlist, csa.kit_models())
    assert drawn["50"] == pytest.approx(50.86255e-15, rel=1e-6)
    assert drawn["500"] == pytest.approx(503.063e-15, rel=1e-6)
    for label, side in SIDES.items():
        assert drawn[label] == pytest.approx(hand_capacitance(side), rel=1e-9)


def test_kit_terms():
    assert csa.mim_terms(csa.kit_models()) == pytest.approx((AREA, PERIMETER), rel=1e-12)


def test_spice_numbers():
    assert csa.spice_number("5.77u") == pytest.approx(5.77e-6)
    assert csa.spice_number("40E-18") == pytest.approx(40e-18)
    assert csa.spice_number("2Meg") == pytest.approx(2e6)
    with pytest.raises(csa.MeasureError):
        csa.spice_number("5.77um")


# Errors read from synthetic waveforms

def test_reads_known_errors(tmp_path, capsys, netlist):
    values = read_figures(capsys, inject_file(tmp_path), netlist)
    assert values["err50_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["err500_pct"] == pytest.approx(-3.0, abs=1e-3)
    assert values["err_pct"] == pytest.approx(3.0, abs=1e-3)
    for label, error in (("50", 1.0), ("500", -3.0)):
        drawn = hand_capacitance(SIDES[label])
        assert values[f"c{label}_ff"] == pytest.approx(drawn * 1e15, rel=1e-6)
        assert values[f"drawn{label}_fc"] == pytest.approx(drawn * 1.2 * 1e15, rel=1e-6)
        assert values[f"q{label}_fc"] == pytest.approx(drawn * 1.2 * (1 + error / 100) * 1e15, rel=1e-5)


@pytest.mark.parametrize("label, error, passes", [
    ("50", 5.05, False), ("50", 4.95, True), ("50", -5.05, False), ("50", -4.95, True),
    ("500", 5.05, False), ("500", 4.95, True), ("500", -5.05, False), ("500", -4.95, True),
])
def test_error_around_limit(tmp_path, capsys, netlist, label, error, passes):
    errors = {"50": 0.5, "500": 0.5, label: error}
    values = read_figures(capsys, inject_file(tmp_path, errors=errors), netlist)
    assert values[f"err{label}_pct"] == pytest.approx(error, abs=1e-3)
    assert values["err_pct"] == pytest.approx(abs(error), abs=1e-3)
    assert (values["err_pct"] <= 5) == passes


@pytest.mark.parametrize("err50, err500", [(3.0, -1.5), (-1.5, 3.0), (-3.0, 1.5), (1.5, -3.0)])
def test_takes_larger_error(tmp_path, capsys, netlist, err50, err500):
    values = read_figures(capsys, inject_file(tmp_path, errors={"50": err50, "500": err500}), netlist)
    assert values["err_pct"] == pytest.approx(3.0, abs=1e-3)
    assert values["err50_pct"] == pytest.approx(err50, abs=1e-3)
    assert values["err500_pct"] == pytest.approx(err500, abs=1e-3)


def test_error_past_the_counts(tmp_path, capsys, netlist):
    # Past a count the line is extended, and a compressing transfer reads the error as large or larger
    errors = {"50": 1.0, "500": -12.0}
    values = read_figures(capsys, inject_file(tmp_path, errors=errors), netlist)
    assert values["err500_pct"] == pytest.approx(-12.0, abs=1e-3)


def test_mean_of_frames_at_a_count(tmp_path, capsys, netlist):
    # Frames at one count on either side of a step average out a steady drift
    columns, bench = inject_columns()
    first, second = bench.timing[1], bench.timing[5]
    for plan, shift in ((first, 0.002), (second, -0.002)):
        inside = (columns["time"] > plan["p2"][1]) & (columns["time"] < plan["p4"][0])
        columns["v(out)"] = np.where(inside, columns["v(out)"] - shift, columns["v(out)"])
    values = read_figures(capsys, write(tmp_path / DATA, columns), netlist)
    assert values["err500_pct"] == pytest.approx(-3.0, abs=1e-3)


# Missing and implausible frames

def without(entry, replacement=0):
    return tuple(replacement if item == entry else item for item in SEQUENCE)


@pytest.mark.parametrize("sequence, match", [
    (without("50", 140), "0 measured frames step INJ on the 50 fF capacitor"),
    (without("500", 1380), "0 measured frames step INJ on the 500 fF capacitor"),
    (without(147), "are 132 and 1250"),
    (without(132), "below the 50 fF capacitor"),
    (without(1250), "are 147 and 1450"),
    (without(1450), "500 fF capacitor's drawn charge"),
    ((*SEQUENCE, "50"), "2 measured frames step INJ on the 50 fF capacitor"),
])
def test_missing_frames(tmp_path, capsys, netlist, sequence, match):
    columns, _ = inject_columns(sequence=sequence)
    inject_refused(capsys, write(tmp_path / DATA, columns), netlist, match)


def test_cut_before_last_step(tmp_path, capsys, netlist):
    _, bench = inject_columns()
    columns, _ = inject_columns(stop=bench.timing[8]["p3"][0])
    inject_refused(capsys, write(tmp_path / DATA, columns), netlist, "50 fF capacitor")


def test_flat_transfer(tmp_path, capsys, netlist, monkeypatch):
    monkeypatch.setattr(csa, "cds", lambda wave, frame: 0.1)
    inject_refused(capsys, inject_file(tmp_path), netlist, "is not above the CDS at 132")


def test_step_of_other_height(tmp_path, capsys, netlist):
    inject_refused(capsys, inject_file(tmp_path, step=1.1), netlist, "INJ runs from")


def test_late_step(tmp_path, capsys, netlist):
    inject_refused(capsys, inject_file(tmp_path, delay=5 * NS), netlist, "start of P2")


def test_both_capacitors_enabled(tmp_path, capsys, netlist):
    _, bench = inject_columns()
    enables = (("50", bench.timing[2]["rst"][0], bench.timing[3]["rst"][0]),)
    inject_refused(capsys, inject_file(tmp_path, enables=enables), netlist, "both injection capacitors")


def test_enabled_sensor_frame(tmp_path, capsys, netlist):
    _, bench = inject_columns()
    enables = (("500", bench.timing[0]["rst"][0], bench.timing[1]["rst"][0]),)
    inject_refused(capsys, inject_file(tmp_path, enables=enables), netlist, "1250 photons and the 500 fF")


def test_enable_falls_in_p2(tmp_path, capsys, netlist):
    _, bench = inject_columns()
    plan = bench.timing[7]
    enables = (("50", plan["start"] - 20 * NS, plan["p2"][0] + 10 * NS),)
    inject_refused(capsys, inject_file(tmp_path, enables=enables), netlist, "en50 moves")


# Missing and garbled files

@pytest.mark.parametrize("name", ["v(inj)", "v(en50)", "v(en500)", "v(p3)"])
def test_missing_column(tmp_path, capsys, netlist, name):
    columns, _ = inject_columns()
    inject_refused(capsys, write(tmp_path / DATA, columns, {name: "v(spare)"}), netlist, name)


@pytest.mark.parametrize("change, match", GARBLES)
def test_garbled_row(tmp_path, capsys, netlist, change, match):
    path = inject_file(tmp_path)
    edit_row(path, 2000, change)
    inject_refused(capsys, path, netlist, match)


def test_missing_file(tmp_path, capsys, netlist):
    inject_refused(capsys, tmp_path / DATA, netlist, "missing")


def test_missing_netlist(tmp_path, capsys):
    inject_refused(capsys, inject_file(tmp_path), tmp_path / "nothing.spice", "nothing.spice is missing")


def test_netlist_without_capacitor(tmp_path, capsys):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST.replace("XC500 top500 bot500 cap_cmim w=18.26u l=18.26u m=1\n", ""))
    inject_refused(capsys, inject_file(tmp_path), path, "no instance XC500")


def test_capacitor_of_other_cell(tmp_path, capsys):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST.replace("XC50 top50 bot50 cap_cmim", "XC50 top50 bot50 cap_rfcmim"))
    inject_refused(capsys, inject_file(tmp_path), path, "XC50")


def test_wrong_kit(tmp_path, capsys, netlist, monkeypatch):
    (tmp_path / "kits" / "nokit").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits" / "nokit"))
    inject_refused(capsys, inject_file(tmp_path), netlist, "PDK_ROOT holds no")


# The deck at typ in mode 3

@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    """One run of the deck with the drawn schematic, its measure and its printed values"""
    folder = tmp_path_factory.mktemp("inject")
    deck = (ROOT / "benches" / "csa_inject.sp").read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([deck[0], header(3, None), *deck[1:]]) + "\n")
    log = spice.run(folder, "run.sp")
    printed = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return measured(folder, "inject", []), printed


def test_measure_agrees_with_meas(deck_run):
    figures, printed = deck_run
    for label in ("50", "500"):
        print(f"err{label}_pct = {figures[f'err{label}_pct']:.4f}, meas = {printed[f'meas_err{label}_pct']:.4f}")
        assert figures[f"err{label}_pct"] == pytest.approx(printed[f"meas_err{label}_pct"], abs=0.1)
    assert figures["err_pct"] == pytest.approx(max(abs(figures["err50_pct"]), abs(figures["err500_pct"])))


def test_hand_charge_of_small_capacitor(deck_run):
    """C times 1.2 V for 5.77 by 5.77 um against the sensor model's 132 and 147 photon frames"""
    figures, printed = deck_run
    charge = hand_capacitance(5.77) * 1.2
    assert charge == pytest.approx(61.035e-15, rel=1e-4)
    assert figures["drawn50_fc"] == pytest.approx(charge * 1e15, rel=1e-6)
    low, high = abs(printed["f7_charge"]), abs(printed["f9_charge"])
    assert low == pytest.approx(132 * PHOTON, rel=1e-3)
    assert high == pytest.approx(147 * PHOTON, rel=1e-3)
    assert low < charge < high
    assert figures["q50_fc"] == pytest.approx(charge * 1e15, rel=0.05)
