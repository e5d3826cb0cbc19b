#!/usr/bin/env python3
# ============================================================================
# stb.py: post script of the stb bench
# ============================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import loopgain, ring
from meas.rawfile import command_line, read_raw


def evaluate(path):
    plots = read_raw(path)
    loop = loopgain.measure(plots)
    ringing = ring.measure(plots)
    spread, rule = ring.difference(ringing, loop.pm_deg)

    figures = [("pm_deg", loop.pm_deg, 2),
               ("gm_db", loop.gm_db, 2),
               ("ugf_hz", loop.ugf_hz, 0),
               ("pm_ring_deg", ringing.pm_deg, 2),
               ("pm_ring_diff_deg", spread, 2)]
    notes = loop.notes + ringing.notes + [rule]
    return ([f"{name} = {value:.{decimals}f}" for name, value, decimals in figures]
            + [f"note: {note}" for note in notes])


def main(argv=None):
    return command_line("stb.py", "Loop-gain margins and ringing check of the stb bench.",
                        evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
