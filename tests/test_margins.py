"""Saturation margins of the cascodes"""

from pathlib import Path

import numpy as np
import pytest

from bagstrand import spice
from bagstrand.sizing import margins
from bagstrand.sizing.margins import Instant, MarginError

REFERENCE = Path(__file__).resolve().parent.parent / "build" / "xschem" / "csa.spice"
TYP = spice.corner("typ")
KINDS = {"MP2": "pmos", "MP1": "pmos", "MN2": "nmos", "MN1": "nmos",
         "MKSC": "pmos", "MKS": "pmos", "MKNC": "nmos", "MKN": "nmos"}
GATE_CELL = """.subckt inv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
"""


def amplifier(*extra):
    """Amplifier netlist with the eight devices and the lines given"""
    lines = [f".subckt csa {margins.PORTS}"]
    for device, kind in KINDS.items():
        lines.append(f"X{device} out in vdd vdd sg13_hv_{kind} w=10u l=0.6u ng=1 m=1")
    return "\n".join([*lines, *extra, ".ends", ""])


def data_file(path, names, rows):
    path.write_text("\n".join([" ".join(["time", *names]), *(" ".join(row) for row in rows)]) + "\n")
    return path


def synthetic_run(low, high):
    """OUT at 2 V with one dip before the reset edge of the full frame and one bump in its reset"""
    time = np.linspace(0, margins.STOP, 4001)
    out = np.full_like(time, 2.0)
    full_start, full_stop = margins.full_window()
    full = margins.SETTLING + margins.FRAMES.index("full")
    reset_start, reset_stop = margins.reset_window(full)
    out[np.argmin(abs(time - (full_start + full_stop) / 2))] = low
    out[np.argmin(abs(time - (reset_start + reset_stop) / 2))] = high

    # Lower and higher points outside the windows
    out[np.argmin(abs(time - margins.frame_start(full)))] = low - 0.5
    out[np.argmin(abs(time - margins.START / 2))] = high + 0.5
    return {"time": time, "v(out)": out, "v(in)": np.full_like(time, 2.6)}


# Margin arithmetic
def test_nmos_margin():
    assert margins.margin(0.50, 0.12) == pytest.approx(0.38)


@pytest.mark.parametrize("vds, vdss", [(-0.50, -0.12), (0.50, 0.12), (-0.50, 0.12)])
def test_pmos_margin_takes_magnitudes(vds, vdss):
    assert margins.margin(vds, vdss) == pytest.approx(0.38)


@pytest.mark.parametrize("vds, marked", [(0.2205, False), (0.2195, True)])
def test_margin_near_the_limit(vds, marked):
    assert margins.below(margins.margin(vds, 0.12)) is marked


# Ends of the range of OUT
@pytest.mark.parametrize("order", [1, -1])
def test_pick_of_unequal_instants(order):
    instants = [Instant(out=1.45, time=1e-7, mode=3, frame="full", values={}),
                Instant(out=1.40, time=2e-7, mode=0, frame="full", values={})][::order]
    assert margins.pick(instants, highest=False).out == 1.40
    assert margins.pick(instants, highest=True).out == 1.45


@pytest.mark.parametrize("modes", [(3, 0), (0, 3)])
def test_range_over_both_modes(modes):
    runs = {3: synthetic_run(1.40, 2.10), 0: synthetic_run(1.45, 2.20)}
    lowest, highest, levels = margins.analyse({mode: runs[mode] for mode in modes})
    assert (lowest.out, lowest.mode) == (1.40, 3)
    assert (highest.out, highest.mode, highest.frame) == (2.20, 0, "full")
    assert lowest.values["v(out)"] == pytest.approx(1.40)
    assert levels[0] == pytest.approx((2.6, 2.6))


@pytest.mark.parametrize("modes", [(3, 0), (0, 3)])
def test_lowest_reset_out_for_the_ik_devices(modes):
    # A dip inside the fine reset of the full frame, deeper in mode 0 than in mode 3
    runs = {3: synthetic_run(1.40, 2.10), 0: synthetic_run(1.45, 2.20)}
    full = margins.SETTLING + margins.FRAMES.index("full")
    start, stop = margins.reset_window(full)
    for mode, depth in ((3, 1.95), (0, 1.90)):
        time = runs[mode]["time"]
        runs[mode]["v(out)"][np.argmin(abs(time - (start + 0.25 * (stop - start))))] = depth
    *_, reset_lowest = margins.analyse({mode: runs[mode] for mode in modes}, reset_low=True)
    assert (reset_lowest.out, reset_lowest.mode, reset_lowest.frame) == (1.90, 0, "full")


def test_window_end_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    trace = np.array([3.0, 2.0, 1.0, 0.0])
    assert margins.extreme(time, trace, (0.5, 2.5), highest=False) == pytest.approx((2.5, 0.5))
    assert margins.extreme(time, trace, (0.5, 2.5), highest=True) == pytest.approx((0.5, 2.5))


# Refusals
def test_missing_figure_is_refused(tmp_path):
    path = data_file(tmp_path / "data.txt", ["v(out)"], [("0", "1.9"), (f"{margins.STOP}", "1.9")])
    with pytest.raises(MarginError, match="lacks v\\(in\\)"):
        margins.read_data(path, ["v(out)", "v(in)"])


def test_garbled_number_is_refused(tmp_path):
    path = data_file(tmp_path / "data.txt", ["v(out)"], [("0", "1.9"), (f"{margins.STOP}", "1.9e-0x")])
    with pytest.raises(MarginError, match="garbled"):
        margins.read_data(path, ["v(out)"])


def test_missing_number_in_a_table_is_refused():
    with pytest.raises(MarginError):
        margins.table("margins", [("margin mV", 9, ".0f")], [(None,)])


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(MarginError, match="missing"):
        margins.read_netlist(tmp_path / "csa.spice")


def test_gate_cells_come_from_the_drawn_netlist(tmp_path):
    netlist = tmp_path / "csa.spice"
    netlist.write_text(amplifier("XINV5 rstc rstcb vdd vss inv"))
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(GATE_CELL)
    kinds, cells = margins.read_netlist(netlist, drawn)
    assert kinds == KINDS
    assert cells[0] == ".subckt inv a y vdd vss"
    drawn.write_text("")
    with pytest.raises(MarginError, match="inv"):
        margins.read_netlist(netlist, drawn)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    netlist = tmp_path / "csa.spice"
    netlist.write_text(amplifier())
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MarginError, match="ngspice is not on the path"):
        margins.run_corners(netlist, tmp_path / "margins", [TYP], report=print)


def test_failed_run_is_refused(tmp_path):
    netlist = tmp_path / "csa.spice"
    netlist.write_text(amplifier("RBROKEN in"))
    with pytest.raises(MarginError, match="ngspice failed at typ"):
        margins.run_corners(netlist, tmp_path / "margins", [TYP], report=print)


# Typical run of the reference netlist
def test_typical_margin_against_nodes(tmp_path):
    results = margins.run_corners(REFERENCE, tmp_path, [TYP], report=print)
    print(margins.tables(results))
    high = results["typ"].highest
    values = high.values
    vds = values[margins.vector("MP2", "pmos", "vds")]
    vdss = values[margins.vector("MP2", "pmos", "vdss")]
    hand = values["v(xdut.np)"] - high.out - vdss
    assert values["v(out)"] == pytest.approx(high.out, abs=1e-9)
    assert margins.margin(vds, vdss) == pytest.approx(hand, abs=1e-3)


def test_continuation_lines_are_joined():
    text = "XM1 d g s b sg13_hv_nmos\n+ w=1u l=0.45u  \n* comment\nXM2 d g s b sg13_hv_pmos w=2u"
    assert spice.logical_lines(text) == ["XM1 d g s b sg13_hv_nmos w=1u l=0.45u", "* comment",
                                         "XM2 d g s b sg13_hv_pmos w=2u"]
