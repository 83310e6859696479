"""Measure command"""

import argparse
import math
import os
import sys
from pathlib import Path

from bagstrand.measure import csa
from bagstrand.measure.waveform import WaveformError, read

DATA = "csa_tran.txt"
REFERENCE = "csa_empty.txt"
SCHEMATIC = Path(__file__).resolve().parents[2] / "build" / "xschem" / "csa.spice"


def _parser():
    parser = argparse.ArgumentParser(prog="python -m bagstrand.measure",
                                     description="Print the figures of a CSA transient bench as name = value.")
    parser.add_argument("bench", choices=csa.BENCHES)
    parser.add_argument("--data", type=Path,
                        help=f"ngspice wrdata file, {DATA} in $SIGNOFF_DIR or the current folder by default")
    parser.add_argument("--reference", type=Path,
                        help=f"wrdata file of the same frames without input, read by the full and burst benches, "
                             f"{REFERENCE} beside the data file by default")
    parser.add_argument("--expect-swing", type=float, metavar="V",
                        help="full step from the sizing estimate, required by the full and supply benches")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC,
                        help="netlist whose injection capacitors the inject bench reads, the project's schematic "
                             "by default")
    return parser


def main(arguments=None):
    parser = _parser()
    try:
        args = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
        swing = args.expect_swing
        if swing is not None and not (math.isfinite(swing) and swing > 0):
            parser.error("--expect-swing must be a positive number of volts")
    except SystemExit as stop:
        return stop.code

    # Read the run folder, since a bench's post script starts in the project's root
    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / DATA
    reference = args.reference or data.parent / REFERENCE

    # Compute every figure before printing any
    columns = csa.columns(args.bench)
    try:
        wave = read(data, columns)
        empty = read(reference, columns) if args.bench in csa.REFERENCED else None
        drawn = csa.drawn_capacitances(args.netlist, csa.kit_models()) if args.bench == "inject" else None
        figures = csa.measure(args.bench, wave, swing, empty, drawn)
    except (WaveformError, csa.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
