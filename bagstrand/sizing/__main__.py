"""Size the amplifier"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bagstrand import spice
from bagstrand.sizing import csa, derive, devices, margins, mismatch, report
from bagstrand.sizing.devices import KitError


def progress(text):
    print(text, flush=True)


def run_corners(benches, folder):
    """One characterisation run per corner, as many at once as the affinity allows"""
    workers = max(1, min(len(os.sched_getaffinity(0)), len(benches)))

    def one(name):
        start = time.monotonic()
        data = devices.run(benches[name], spice.corner(name), folder / name)
        progress(f"  {name:9s} done in {time.monotonic() - start:.1f} s")
        return data

    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(benches, pool.map(one, benches)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing", help="run folders and the sizes file")
    args = parser.parse_args(argv)
    out = Path(args.out)
    start = time.monotonic()
    design = csa.DESIGN

    try:
        coefficients = devices.mismatch_coefficients()
        sizes = csa.pinned_sizes(design)

        # Characterise reference devices
        progress("Characterising reference devices at every corner")
        reference = csa.reference_bench(design)
        datas = run_corners({c.name: reference for c in spice.CORNERS}, out / "reference")

        # Derive each size beside the frozen rest
        progress("Deriving sizes beside the frozen design")
        derived = derive.derive(datas, design, sizes, coefficients, report=progress)
        p4 = derived["p4"]["value"]
        first = {name: csa.evaluate_corner(data, design, sizes, coefficients, p4)[0] for name, data in datas.items()}

        # Run the design's devices with their noise
        progress("Running the design's devices")
        benches = {name: csa.picked_bench(design, sizes, first[name]) for name in datas}
        checked = run_corners(benches, out / "picked")
        results = {name: csa.evaluate_corner(data, design, sizes, coefficients, p4) for name, data in checked.items()}
        picks = derive.picked(design, sizes, derived, results)

        # Estimate IK against its sink device by device
        estimates = {name: mismatch.estimate(data, design, sizes, coefficients) for name, data in datas.items()}
        designed = {name: mismatch.estimate(data, design, sizes, coefficients) for name, data in checked.items()}

        # Run the drawn amplifier for its saturation margins
        progress("Running the drawn amplifier for the saturation margins")
        saturation = margins.run_corners(margins.NETLIST, out / "margins", report=progress)
    except (KitError, csa.SizingError, margins.MarginError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    # Print and write the results
    print(report.operating_tables(results))
    print(report.mode_tables(results, design, sizes))
    print(report.mirror_tables(results, design, sizes))
    print(mismatch.tables(estimates, designed))
    print(report.device_tables(design, sizes, results))
    print(report.picked_table(picks))
    print(report.check_table(first, results))
    print(margins.tables(saturation))
    path = out / "csa_sizes.toml"
    path.write_text(report.sizes_toml(csa.device_table(sizes)))
    print(f"\nSizes written to {path} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
