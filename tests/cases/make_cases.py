#!/usr/bin/env python3
# ============================================================================
# make_cases.py: synthetic stb raw files for the measurement tests
# ============================================================================

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

GENERATOR = "tests/cases/make_cases.py"

# ----------------------------------------------------------------------------
# Loop and bench values
# ----------------------------------------------------------------------------

CROSSING_HZ        = 1.5e6
SECOND_POLE_HZ     = 1.73 * CROSSING_HZ
THIRD_POLE_HZ      = 3.0 * CROSSING_HZ
DC_GAIN            = 1e4

# First pole placed so that |T| is exactly 1 at CROSSING_HZ
FIRST_POLE_HZ      = CROSSING_HZ / math.sqrt(
    DC_GAIN ** 2 / (1.0 + (CROSSING_HZ / SECOND_POLE_HZ) ** 2) - 1.0)

# Amplifier input (x side) and divider tap (y side)
INPUT_RESISTANCE   = 10e6
INPUT_CAPACITANCE  = 50e-15
TAP_RESISTANCE     = 15e3
TAP_CAPACITANCE    = 200e-15

SWEEP_HZ           = np.logspace(0, 9, 181)
COARSE_SWEEP_HZ    = np.logspace(0, 9, 91)

VOUT               = 1.2
OUTPUT_CAPACITANCE = 200e-12
LOAD_STEP          = 40e-6
STEP_START         = 1e-6
STEP_EDGE          = 10e-9
STEP_STOP          = 7e-6
STEP_POINTS        = 1001
NOISE_RMS          = 2e-6

RING_CASES = {"ring_66": (66.0, 1), "ring_72": (72.0, 2), "ring_over": (84.0, 3)}

# Overdamped steps of known zeta, both poles inside the record and above its time step
OVERDAMPED_HZ      = 1.5e6
OVERDAMPED_CASES   = {"overdamped_13": (1.3, 13), "overdamped_25": (2.5, 14)}


# ----------------------------------------------------------------------------
# Loop responses
# ----------------------------------------------------------------------------

def two_pole(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return DC_GAIN / ((1 + s / (2 * np.pi * FIRST_POLE_HZ))
                      * (1 + s / (2 * np.pi * SECOND_POLE_HZ)))


def three_pole(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return two_pole(frequency) / (1 + s / (2 * np.pi * THIRD_POLE_HZ))


def impedances(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    input_side = 1 / (1 / INPUT_RESISTANCE + s * INPUT_CAPACITANCE)
    tap_side = 1 / (1 / TAP_RESISTANCE + s * TAP_CAPACITANCE)
    return input_side, tap_side


def injections(frequency, loop_gain):
    """Both injections of a return source -A*vx behind the tap impedance."""
    input_side, tap_side = impedances(frequency)
    amplifier = loop_gain * (input_side + tap_side) / input_side

    # Series source with vx - vy = 1
    tv = amplifier + tap_side / input_side
    vx = 1 / (1 + tv)
    vy = -tv / (1 + tv)

    # Shunt source of 1 A into the joined node
    node = 1 / (1 / input_side + (amplifier + 1) / tap_side)
    ix = node / input_side
    iy = -(amplifier + 1) * node / tap_side
    return vx, vy, ix, iy


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------

def two_pole_closed_loop_poles():
    first, second = 2 * np.pi * FIRST_POLE_HZ, 2 * np.pi * SECOND_POLE_HZ
    return np.roots([1.0, first + second, first * second * (1 + DC_GAIN)])


def ideal_loop_poles(pm_deg, crossing_hz=CROSSING_HZ):
    """Closed-loop poles of K/(s(s+a)) with the given crossing and margin."""
    crossing = 2 * np.pi * crossing_hz
    pole = crossing / math.tan(math.radians(90.0 - pm_deg))
    gain = crossing * math.hypot(crossing, pole)
    return np.roots([1.0, pole, gain])


def damped_poles(zeta, natural_hz):
    natural = 2 * np.pi * natural_hz
    return np.roots([1.0, 2 * zeta * natural, natural ** 2])


def loop_output_zero(pm_deg, crossing_hz=CROSSING_HZ):
    """Zero of (1/sC)/(1 + K/(s(s+a))), the output impedance of that loop, at s = -a."""
    crossing = 2 * np.pi * crossing_hz
    return crossing / math.tan(math.radians(90.0 - pm_deg))


def load_step(poles, step=LOAD_STEP, noise_rms=NOISE_RMS, seed=0, zero=0.0):
    """vout after a ramped load step on the output impedance (s+zero)/(C(s-p1)(s-p2))."""
    first, second = poles

    def ramp_response(elapsed):
        elapsed = np.maximum(elapsed, 0.0)
        integral = ((np.exp(first * elapsed) - 1) / first
                    - (np.exp(second * elapsed) - 1) / second) / (first - second)
        if zero:
            integral = integral + zero * (
                (np.exp(first * elapsed) - 1 - first * elapsed) / first ** 2
                - (np.exp(second * elapsed) - 1 - second * elapsed) / second ** 2
            ) / (first - second)
        return np.real(integral)

    time_points = np.linspace(0.0, STEP_STOP, STEP_POINTS)
    elapsed = time_points - STEP_START
    dip = step / (OUTPUT_CAPACITANCE * STEP_EDGE) * (
        ramp_response(elapsed) - ramp_response(elapsed - STEP_EDGE))
    vout = VOUT - dip + np.random.default_rng(seed).normal(0.0, noise_rms, len(time_points))
    istep = step * np.clip(elapsed / STEP_EDGE, 0.0, 1.0)
    return time_points, vout, istep


# ----------------------------------------------------------------------------
# Raw file writer
# ----------------------------------------------------------------------------

def ac_plot(frequency, first, second, names, kind):
    prefix = {"voltage": "v", "current": "i"}[kind]
    return ("AC Analysis", True,
            [("frequency", "frequency grid=3", frequency),
             (f"{prefix}({names[0]})", kind, first),
             (f"{prefix}({names[1]})", kind, second)])


def transient_plot(time_points, vout, istep):
    return ("Transient Analysis", False,
            [("time", "time", time_points),
             ("v(vout)", "voltage", vout),
             ("i(istep)", "current", istep)])


def stamp():
    epoch = int(os.environ.get("SOURCE_DATE_EPOCH", "0"))
    return time.strftime("%a %b %e %H:%M:%S  %Y", time.gmtime(epoch))


def write_raw(path, title, plots, binary=True):
    with open(path, "wb") as raw:
        for plot_name, is_complex, vectors in plots:
            points = len(vectors[0][2])
            lines = [f"Title: {title}",
                     f"Date: {stamp()}",
                     f"Plotname: {plot_name}",
                     f"Flags: {'complex' if is_complex else 'real'}",
                     f"No. Variables: {len(vectors)}",
                     f"No. Points: {points}",
                     "Variables:"]
            lines += [f"\t{index}\t{name}\t{kind}"
                      for index, (name, kind, _) in enumerate(vectors)]
            lines.append("Binary:" if binary else "Values:")
            raw.write(("\n".join(lines) + "\n").encode("ascii"))

            table = np.column_stack([np.asarray(values, dtype=complex if is_complex else float)
                                     for _, _, values in vectors])
            if binary:
                if is_complex:
                    table = np.stack((table.real, table.imag), axis=-1)
                raw.write(table.astype("<f8").tobytes())
            else:
                raw.write(ascii_values(table, is_complex).encode("ascii"))


def ascii_values(table, is_complex):
    def number(value):
        if is_complex:
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{value:.15e}"

    text = []
    for point, row in enumerate(table):
        text.append(f" {point}\t{number(row[0])}\n")
        text += [f"\t{number(value)}\n" for value in row[1:]]
        text.append("\n")
    return "".join(text)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def loop_plots(frequency, loop_gain, swap=False):
    vx, vy, ix, iy = injections(frequency, loop_gain)
    if swap:
        vx, vy, ix, iy = vy, vx, iy, ix
    return [ac_plot(frequency, vx, vy, ("vx", "vy"), "voltage"),
            ac_plot(frequency, ix, iy, ("ix", "iy"), "current")]


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def title(name):
        return f"thrift-rail stb case {name}, generated by {GENERATOR}"

    step = transient_plot(*load_step(two_pole_closed_loop_poles(), seed=4))
    write_raw(folder / "two_pole.raw", title("two_pole"),
              loop_plots(SWEEP_HZ, two_pole(SWEEP_HZ)) + [step])
    write_raw(folder / "two_pole_ascii.raw", title("two_pole_ascii"),
              loop_plots(COARSE_SWEEP_HZ, two_pole(COARSE_SWEEP_HZ)), binary=False)
    write_raw(folder / "three_pole.raw", title("three_pole"),
              loop_plots(SWEEP_HZ, three_pole(SWEEP_HZ)))
    write_raw(folder / "swapped.raw", title("swapped"),
              loop_plots(SWEEP_HZ, two_pole(SWEEP_HZ), swap=True))
    write_raw(folder / "positive.raw", title("positive"),
              loop_plots(SWEEP_HZ, -two_pole(SWEEP_HZ)))

    for name, (pm_deg, seed) in RING_CASES.items():
        write_raw(folder / f"{name}.raw", title(name),
                  [transient_plot(*load_step(ideal_loop_poles(pm_deg), seed=seed))])

    for name, (zeta, seed) in OVERDAMPED_CASES.items():
        write_raw(folder / f"{name}.raw", title(name),
                  [transient_plot(*load_step(damped_poles(zeta, OVERDAMPED_HZ), seed=seed))])


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
