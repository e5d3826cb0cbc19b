#!/usr/bin/env python3
# ============================================================================
# stb.py: post script of the stb bench
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import loopgain, ring
from meas.rawfile import MeasurementError, read_raw


def evaluate(path):
    plots = read_raw(path)
    loop = loopgain.measure(plots)
    ringing = ring.measure(plots)
    spread, rule = ring.difference(ringing, loop.pm_deg)

    figures = [("pm_deg", loop.pm_deg, 2),
               ("gm_db", loop.gm_db, 2),
               ("ugf_hz", loop.ugf_hz, 0),
               (ringing.figure_name, ringing.pm_deg, 2),
               ("pm_ring_diff_deg", spread, 2)]
    notes = loop.notes + ringing.notes + [rule]
    return ([f"{name} = {value:.{decimals}f}" for name, value, decimals in figures]
            + [f"note: {note}" for note in notes])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="stb.py", description="Loop-gain margins and ringing check of the stb bench.")
    parser.add_argument("raw", help="ngspice raw file written by the stb bench")
    arguments = parser.parse_args(argv)

    # Expand $SIGNOFF_DIR here too, in case the post command is run without a shell
    path = os.path.expandvars(arguments.raw)
    try:
        lines = evaluate(path)
    except MeasurementError as error:
        print(f"stb.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
