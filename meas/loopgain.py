#!/usr/bin/env python3
# ============================================================================
# loopgain.py: Middlebrook loop gain with phase and gain margin
# ============================================================================

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.rawfile import MeasurementError, command_line, find_plot, read_raw

MIN_LOOP_GAIN_DB    = 20.0
MAX_START_PHASE_DEG = 90.0


@dataclass
class Crossing:
    frequency_hz: float
    gain_db: float
    phase_deg: float


@dataclass
class LoopGain:
    pm_deg: float
    gm_db: float
    ugf_hz: float
    frequency: np.ndarray
    gain: np.ndarray
    phase_deg: np.ndarray
    unity: list
    phase_crossings: list
    notes: list = field(default_factory=list)


def injected_loop_gain(vx, vy, ix, iy):
    # Middlebrook's (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -vy/vx and Ti = -iy/ix,
    # multiplied through by vx*ix so that it stays finite for an ideal amplifier
    # input that draws no current (ix = 0).
    return (vy * iy - vx * ix) / (2.0 * vx * ix - vy * ix - vx * iy)


def si_hz(value):
    value = float(f"{value:.3g}")
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:.3g} Hz"


# ----------------------------------------------------------------------------
# Injections
# ----------------------------------------------------------------------------

def injections(plots):
    voltage = find_plot(plots, ("frequency", "vx", "vy"), "voltage injection")
    current = find_plot(plots, ("frequency", "ix", "iy"), "current injection")

    frequency = np.asarray(voltage["frequency"], dtype=float)
    if len(frequency) < 2:
        raise MeasurementError(f"voltage injection has {len(frequency)} points")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not a rising list of positive numbers")
    if (len(current["frequency"]) != len(frequency)
            or not np.allclose(current["frequency"], frequency, rtol=1e-9, atol=0)):
        raise MeasurementError("the two AC plots are not on the same frequency points")

    vectors = {"vx": voltage["vx"], "vy": voltage["vy"],
               "ix": current["ix"], "iy": current["iy"]}
    for name, vector in vectors.items():
        if not np.iscomplexobj(vector):
            raise MeasurementError(f"{name} is real, an AC plot must be complex")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError(f"{name} holds NaN or infinite values")
    return frequency, vectors


def check_direction(frequency, tv, ti, gain):
    def db(value):
        return 20.0 * np.log10(abs(value))

    def degrees(value):
        return float(np.degrees(np.angle(value)))

    problems = []
    if db(gain[0]) < MIN_LOOP_GAIN_DB:
        problems.append(f"|T| is {db(gain[0]):.1f} dB, under {MIN_LOOP_GAIN_DB:.0f} dB "
                        "(loop open or injections swapped)")
    if abs(degrees(gain[0])) > MAX_START_PHASE_DEG:
        problems.append(f"T starts at {degrees(gain[0]):.1f} deg, near +/-180 deg "
                        "(injections reversed)")
    if abs(tv[0]) < 1.0:
        problems.append(f"|Tv| is {db(tv[0]):.1f} dB (vx and vy swapped)")
    elif abs(degrees(tv[0])) > MAX_START_PHASE_DEG:
        problems.append(f"Tv starts at {degrees(tv[0]):.1f} deg (vy in phase with vx, "
                        "so positive feedback or a probe of the wrong sign)")
    if abs(ti[0]) < 1.0:
        problems.append(f"|Ti| is {db(ti[0]):.1f} dB (ix and iy swapped)")
    if problems:
        raise MeasurementError(f"not a negative-feedback loop gain at {si_hz(frequency[0])}: "
                               + ", ".join(problems))


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def unwrapped_phase(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def level_crossings(values, level):
    above = values >= level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((int(index), float(fraction)))
    return found


def margins(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(gain) != len(frequency):
        raise MeasurementError("loop gain needs at least two frequency points")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain holds zero, NaN or infinite values")

    log_frequency = np.log10(frequency)
    gain_db = 20.0 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)

    def crossing(index, fraction):
        def at(values):
            return values[index] + fraction * (values[index + 1] - values[index])
        return Crossing(10.0 ** at(log_frequency), at(gain_db), at(phase))

    # Unity-gain crossings
    unity = [crossing(*found) for found in level_crossings(gain_db, 0.0)]
    if not unity:
        raise MeasurementError(
            f"|T| never crosses 0 dB between {si_hz(frequency[0])} and "
            f"{si_hz(frequency[-1])} ({gain_db[0]:.1f} to {gain_db[-1]:.1f} dB)")
    worst_unity = min(unity, key=lambda found: 180.0 + found.phase_deg)

    # Phase crossings of the negative real axis, at -180 deg and every turn from it
    lowest = int(np.ceil((phase.min() - 180.0) / 360.0))
    highest = int(np.floor((phase.max() - 180.0) / 360.0))
    phase_crossings = []
    for turn in range(lowest, highest + 1):
        level = 180.0 + 360.0 * turn
        phase_crossings += [crossing(*found) for found in level_crossings(phase, level)]
    phase_crossings.sort(key=lambda found: found.frequency_hz)

    notes = [f"loop gain at {si_hz(frequency[0])} is {gain_db[0]:.1f} dB "
             f"at {phase[0]:.1f} deg"]
    if len(unity) > 1:
        listing = ", ".join(f"{si_hz(found.frequency_hz)} ({180.0 + found.phase_deg:.1f} deg)"
                            for found in unity)
        notes.append(f"|T| crosses 0 dB {len(unity)} times, at {listing}, "
                     "and pm_deg is the smallest margin")

    if phase_crossings:
        worst_phase = min(phase_crossings, key=lambda found: -found.gain_db)
        gm_db = -worst_phase.gain_db
        if len(phase_crossings) > 1:
            listing = ", ".join(f"{si_hz(found.frequency_hz)} ({-found.gain_db:.1f} dB)"
                                for found in phase_crossings)
            notes.append(f"phase crosses -180 deg {len(phase_crossings)} times, at "
                         f"{listing}, and gm_db is the smallest margin")
        else:
            notes.append(f"phase reaches -180 deg at {si_hz(worst_phase.frequency_hz)}")
    else:
        gm_db = -gain_db[-1]
        notes.append(f"phase stays above -180 deg up to {si_hz(frequency[-1])} "
                     f"(lowest {phase.min():.1f} deg), so gm_db is the margin "
                     "at the end of the sweep")

    return LoopGain(pm_deg=180.0 + worst_unity.phase_deg, gm_db=float(gm_db),
                    ugf_hz=worst_unity.frequency_hz, frequency=frequency, gain=gain,
                    phase_deg=phase, unity=unity, phase_crossings=phase_crossings,
                    notes=notes)


def measure(plots):
    frequency, vectors = injections(plots)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = injected_loop_gain(**vectors)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError(
            f"loop gain is undefined at {np.count_nonzero(~np.isfinite(gain))} points")
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -vectors["vy"] / vectors["vx"]
        ti = -vectors["iy"] / vectors["ix"]
    check_direction(frequency, tv, ti, gain)
    return margins(frequency, gain)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(result):
    lines = [f"pm_deg = {result.pm_deg:.2f}",
             f"gm_db = {result.gm_db:.2f}",
             f"ugf_hz = {result.ugf_hz:.0f}"]
    return lines + [f"note: {note}" for note in result.notes]


def main(argv=None):
    return command_line("loopgain.py", "Phase and gain margin from the stb raw file.",
                        lambda path: report(measure(read_raw(path))), argv)


if __name__ == "__main__":
    sys.exit(main())
