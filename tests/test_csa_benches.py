"""Measure code against ngspice meas in the same deck"""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bagstrand import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "build" / "xschem" / "csa.spice"
TOLERANCE = 0.01
MEMORY_TOLERANCE = 0.2

# Bench, mode, supply, post arguments and the meas name that checks each figure
CASES = {
    "full": (0, None, ["--expect-swing", "0.46"],
             {"swing_v": "meas_swing_v", "settle_ns": "meas_settle_ns", "reset_ns": "meas_reset_ns",
              "memory_mv": "meas_memory_mv"}),
    "transfer": (0, None, ["--expect-swing", "0.46"], {"gain_ratio": "meas_gain_ratio"}),
    "mc10": (0, None, [], {"out10_v": "meas_out10_v"}),
    "reset": (0, None, [], {"baseline_mv": "meas_baseline_mv"}),
    "supply": (0, 3.3, ["--expect-swing", "0.46"], {"idd_ua": "meas_idd_ua"}),
}


def solver_options():
    """Options that the amplifier's configuration gives every simulation"""
    configuration = tomllib.loads((ROOT / "signoff" / "csa.toml").read_text())
    return configuration["spice"]["options"]


def header(mode, supply, options=None):
    """Typical corner as signoff writes it"""
    return "\n".join([
        *spice.model_lines(spice.corner("typ")),
        f".param vdd={supply or 3.3} mode={mode}",
        f".option {options or solver_options()}",
        f".include {SCHEMATIC}",
    ])


def run_bench(folder, bench, mode, supply, options=None):
    """Deck at typ with the drawn schematic, as signoff runs it"""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make schematic"
    deck = (BENCHES / f"csa_{bench}.sp").read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([deck[0], header(mode, supply, options), *deck[1:]]) + "\n")
    print(f"running {bench} in mode {mode}")
    return {name: value for name, value in spice.figures(spice.run(folder, "run.sp")).items()
            if name.startswith("meas_")}


def measured(folder, bench, arguments):
    done = subprocess.run([sys.executable, "-m", "bagstrand.measure", bench,
                           "--data", str(folder / "csa_tran.txt"), *arguments],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("bench", sorted(CASES))
def test_measure_agrees_with_meas(tmp_path, bench):
    mode, supply, arguments, pairs = CASES[bench]
    meas = run_bench(tmp_path, bench, mode, supply)
    figures = measured(tmp_path, bench, arguments)
    for figure, name in pairs.items():
        print(f"{bench}.{figure} = {figures[figure]:.6g}, {name} = {meas[name]:.6g}")
        assert figures[figure] == pytest.approx(meas[name], rel=TOLERANCE), figure


def test_configuration_sets_tight_tolerance():
    assert solver_options() == "reltol=1e-5"


def test_memory_holds_at_tighter_tolerance(tmp_path):
    """The reset memory at the configured tolerance against a run at ten times tighter"""
    figures = {}
    for options in ("reltol=1e-5", "reltol=1e-6"):
        folder = tmp_path / options.replace("=", "_")
        run_bench(folder, "full", 0, None, options)
        figures[options] = measured(folder, "full", ["--expect-swing", "0.46"])["memory_mv"]
        print(f"memory at {options}: {figures[options]:.4f} mV")
    assert figures["reltol=1e-5"] == pytest.approx(figures["reltol=1e-6"], abs=MEMORY_TOLERANCE)
