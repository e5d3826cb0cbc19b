#!/usr/bin/env python3
# ============================================================================
# ring.py: phase margin from the ringing of a load step
# ============================================================================

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.rawfile import MeasurementError, command_line, find_plot, read_raw

# The stb transient runs at reltol 1e-5 with ngspice's default vntol, so no
# excursion smaller than reltol * |vout| + vntol is taken as resolved.
RELTOL             = 1e-5
VNTOL              = 1e-6

EDGE_FRACTION      = 0.01
TAIL_FRACTION      = 0.2
MIN_TAIL_POINTS    = 5
MIN_POINTS_BEFORE  = 8
MIN_POINTS_AFTER   = 20
MAX_FIT_RESIDUAL   = 0.1
MIN_TIME_CONSTANTS = 5.0

# A two-pole fit whose margin the noise could move by more than a degree is
# not read. Near zeta = 1 that is the binding test. At large zeta the margin
# hardly moves with zeta, so a fast pole beyond the time step would read close
# to 90 deg whatever the loop; such a pole leaves zeta unknown to more than a
# factor of two, and that fails too.
MAX_ZETA_SPREAD    = 1.0
MAX_PM_SPREAD_DEG  = 1.0

# Largest margin the second-order relation can express
RELATION_LIMIT_DEG = 90.0

# Margin over the largest of N Gaussian samples, sqrt(2 ln N), so that the
# noise of a long record is not taken for ringing.
NOISE_MARGIN       = 1.5


@dataclass
class Ringing:
    resolved: bool
    pm_deg: float
    zeta: float
    step_a: float
    edge_s: float
    first_v: float
    second_v: float
    floor_v: float
    final_v: float
    sigma: float = math.nan
    omega: float = math.nan
    slow_pole: float = math.nan
    fast_pole: float = math.nan
    bound_deg: float = math.nan
    zeta_spread: float = math.nan
    pm_spread_deg: float = math.nan
    notes: list = field(default_factory=list)


def pm_from_zeta(zeta):
    # sqrt(1 + 4 zeta^4) - 2 zeta^2, written without the cancellation at large zeta
    gap = 1.0 / (math.sqrt(1.0 + 4.0 * zeta ** 4) + 2.0 * zeta ** 2)
    return math.degrees(math.atan2(2.0 * zeta, math.sqrt(gap)))


def zeta_from_ratio(ratio):
    decrement = -math.log(ratio)
    return decrement / math.hypot(math.pi, decrement)


def zeta_from_poles(first, second):
    return (first + second) / (2.0 * math.sqrt(first * second))


def interval_weights(time):
    edges = np.concatenate(([time[0]], 0.5 * (time[1:] + time[:-1]), [time[-1]]))
    return np.diff(edges)


# ----------------------------------------------------------------------------
# Step and levels
# ----------------------------------------------------------------------------

def clean_record(plot):
    time = np.asarray(plot["time"], dtype=float)
    vout = np.asarray(plot["vout"], dtype=float)
    istep = np.asarray(plot["istep"], dtype=float)
    if np.iscomplexobj(plot["vout"]) or np.iscomplexobj(plot["istep"]):
        raise MeasurementError("the transient plot holds complex vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))
            and np.all(np.isfinite(istep))):
        raise MeasurementError("the transient plot holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("time runs backwards in the transient plot")
    keep = np.concatenate(([True], steps > 0))
    return time[keep], vout[keep], istep[keep]


def find_edge(time, istep):
    before, after = istep[0], istep[-1]
    step = after - before
    swing = np.max(np.abs(istep - before))
    if step == 0 or abs(step) < 0.5 * swing:
        raise MeasurementError("istep does not hold one step to the end of the record")

    moved = np.nonzero(np.abs(istep - before) > EDGE_FRACTION * abs(step))[0]
    unsettled = np.nonzero(np.abs(istep - after) > EDGE_FRACTION * abs(step))[0]
    start, end = int(moved[0]), int(unsettled[-1]) + 1

    half = before + 0.5 * step
    index = int(np.nonzero((istep - half) * np.sign(step) >= 0)[0][0])
    if index == 0:
        raise MeasurementError("istep is already stepped at the start of the record")
    fraction = (half - istep[index - 1]) / (istep[index] - istep[index - 1])
    edge = time[index - 1] + fraction * (time[index] - time[index - 1])
    return step, edge, start, end


def measure_ringing(time, vout, istep):
    step, edge, start, end = find_edge(time, istep)
    if start < MIN_POINTS_BEFORE:
        raise MeasurementError(
            f"only {start} points before the step, {MIN_POINTS_BEFORE} needed for the floor")
    if len(time) - end < MIN_POINTS_AFTER:
        raise MeasurementError(f"only {len(time) - end} points after the step")

    # Levels before and after
    quiet_time, quiet = time[:start], vout[:start]
    trend = np.polyfit(quiet_time - quiet_time[0], quiet, 1)
    noise = float(np.std(quiet - np.polyval(trend, quiet_time - quiet_time[0])))
    level_before = float(np.average(quiet, weights=interval_weights(quiet_time)))

    time_after, vout_after = time[end:], vout[end:]
    tail = time_after >= time_after[-1] - TAIL_FRACTION * (time_after[-1] - time_after[0])
    tail[-MIN_TAIL_POINTS:] = True
    final = float(np.average(vout_after[tail], weights=interval_weights(time_after[tail])))

    # Resolution floor
    tolerance = RELTOL * abs(final) + VNTOL
    spread = math.sqrt(2.0 * math.log(len(time_after))) + NOISE_MARGIN
    floor = max(tolerance, noise * spread)

    # Direction of the response
    sense = -1.0 if step > 0 else 1.0
    moved = vout_after - level_before
    largest = int(np.argmax(np.abs(moved)))
    if abs(moved[largest]) <= floor:
        raise MeasurementError(
            f"vout moves {abs(moved[largest]) * 1e6:.2f} uV after the step, "
            f"within the {floor * 1e6:.2f} uV floor")
    if np.sign(moved[largest]) != sense:
        raise MeasurementError(
            f"vout moves {'up' if moved[largest] > 0 else 'down'} by "
            f"{abs(moved[largest]) * 1e3:.3f} mV when istep {'rises' if step > 0 else 'falls'}, "
            "so istep is not the load current drawn from vout")

    # First and second extremum about the final value
    error = vout_after - final
    first = int(np.argmax(sense * error))
    first_size = sense * error[first]
    if first_size > floor:
        second = first + int(np.argmax(-sense * error[first:]))
        second_size = max(0.0, -sense * error[second])
        reference = first_size
    else:
        second, second_size = first, 0.0
        reference = float(np.max(np.abs(error)))
        if reference <= floor:
            raise MeasurementError(
                "vout shifts to its final value with no transient above the floor")

    result = Ringing(resolved=first_size > floor and second_size > floor, pm_deg=math.nan,
                     zeta=math.nan, step_a=float(step), edge_s=float(edge),
                     first_v=float(sense * first_size), second_v=float(-sense * second_size),
                     floor_v=floor, final_v=final)
    result.notes.append(
        f"load step of {step * 1e6:+.3f} uA at {edge * 1e6:.4f} us, first extremum "
        f"{result.first_v * 1e3:+.4f} mV about the final {final:.6f} V")

    if result.resolved:
        if second_size >= first_size:
            raise MeasurementError(
                f"the second extremum ({result.second_v * 1e3:+.4f} mV) is no smaller than "
                "the first, so the response does not decay")
        fit_ringing(result, time_after[first:] - time_after[first], error[first:],
                    time_after[second] - time_after[first], second_size / first_size)
    else:
        ratio = floor / reference
        result.bound_deg = pm_from_zeta(zeta_from_ratio(ratio))
        result.notes.append(
            f"no second extremum above the {floor * 1e6:.2f} uV floor "
            f"({100.0 * ratio:.3f} % of the first), which alone bounds the margin at "
            f"{result.bound_deg:.2f} deg")
        fit_two_poles(result, time_after - time_after[0], error)
    return result


# ----------------------------------------------------------------------------
# Damped sinusoid fit
# ----------------------------------------------------------------------------

def fit_ringing(result, tau, error, half_period, ratio):
    weights = np.sqrt(interval_weights(tau))

    def solve(parameters):
        sigma, omega = np.exp(parameters)
        envelope = np.exp(-sigma * tau)
        basis = np.column_stack((envelope * np.cos(omega * tau),
                                 envelope * np.sin(omega * tau), np.ones_like(tau)))
        weighted = basis * weights[:, None]
        coefficients = np.linalg.lstsq(weighted, error * weights, rcond=None)[0]
        return coefficients, weighted @ coefficients - error * weights

    def residual(parameters):
        return solve(parameters)[1]

    # Start from the log decrement of the two extrema, then from a spread around it
    omega_start = math.pi / half_period
    zeta_start = zeta_from_ratio(ratio)
    best = None
    for zeta_scale in (1.0, 0.5, 1.3):
        for omega_scale in (1.0, 0.7, 1.4):
            zeta = min(0.98, zeta_start * zeta_scale)
            omega = omega_start * omega_scale
            sigma = omega * zeta / math.sqrt(1.0 - zeta ** 2)
            fit = least_squares(residual, np.log([sigma, omega]), method="lm",
                                xtol=1e-12, ftol=1e-12)
            if fit.success and (best is None or fit.cost < best.cost):
                best = fit
    if best is None:
        raise MeasurementError("the damped-sinusoid fit does not converge")

    sigma, omega = np.exp(best.x)
    coefficients, misfit = solve(best.x)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    rms = math.sqrt(np.sum(misfit ** 2) / tau[-1])
    relative = rms / abs(error[0])
    if relative > MAX_FIT_RESIDUAL:
        raise MeasurementError(
            f"the damped-sinusoid fit leaves {100.0 * relative:.1f} % of the first "
            "extremum, so the ringing is not one damped pole pair")

    result.sigma, result.omega = float(sigma), float(omega)
    result.zeta = float(sigma / math.hypot(sigma, omega))
    result.pm_deg = pm_from_zeta(result.zeta)
    result.notes.append(
        f"ringing resolved, second extremum {abs(result.second_v) * 1e6:.2f} uV "
        f"({100.0 * ratio:.3f} % of the first), fit zeta {result.zeta:.4f} at "
        f"{omega / (2.0 * math.pi) / 1e6:.4f} MHz, amplitude {amplitude * 1e3:.4f} mV, "
        f"offset {coefficients[2] * 1e6:+.2f} uV, residual {100.0 * relative:.3f} %")


# ----------------------------------------------------------------------------
# Two-pole fit
# ----------------------------------------------------------------------------

def second_order_basis(natural, zeta, tau):
    # Pair each real-pole exponential with its partner as cosh and sinh (cos and
    # sin for a complex pair), so the basis stays independent at critical damping.
    sigma = zeta * natural
    if zeta >= 1.0:
        slow = natural / (zeta + math.sqrt(zeta ** 2 - 1.0))
        beta = sigma - slow
        envelope = np.exp(-slow * tau)
        if beta * tau[-1] > 1e-9:
            even = 0.5 * envelope * (1.0 + np.exp(-2.0 * beta * tau))
            odd = -envelope * np.expm1(-2.0 * beta * tau) * (sigma / (2.0 * beta))
        else:
            even, odd = envelope, sigma * tau * envelope
    else:
        omega = natural * math.sqrt(1.0 - zeta ** 2)
        envelope = np.exp(-sigma * tau)
        even = envelope * np.cos(omega * tau)
        odd = envelope * sigma * tau * np.sinc(omega * tau / math.pi)
    return np.column_stack((even, odd, np.ones_like(tau)))


def fit_two_poles(result, tau, error):
    weights = np.sqrt(interval_weights(tau))
    size = float(np.max(np.abs(error)))

    # Keep the search inside rates the record can show, to avoid overflow
    shortest = float(np.min(np.diff(tau)))
    limits = np.log([[1e-3 / tau[-1], 1e-3], [1e3 / shortest, 1e3]])

    def solve(parameters):
        natural, zeta = np.exp(np.clip(parameters, limits[0], limits[1]))
        weighted = second_order_basis(natural, zeta, tau) * weights[:, None]
        coefficients = np.linalg.lstsq(weighted, error * weights, rcond=None)[0]
        return coefficients, weighted @ coefficients - error * weights

    def residual(parameters):
        return solve(parameters)[1]

    # Slow rate from the fall to 1/e after the largest excursion
    peak = int(np.argmax(np.abs(error)))
    fallen = np.nonzero(np.abs(error[peak:]) < np.abs(error[peak]) / math.e)[0]
    if len(fallen) == 0:
        raise MeasurementError("vout does not settle after the step, so no poles can be fitted")
    rate = 1.0 / max(tau[peak + fallen[0]] - tau[peak], tau[1])

    # Start from real and complex pairs about that rate
    best = None
    for zeta in (0.7, 1.2, 2.0, 4.0, 8.0):
        for rate_scale in (0.5, 1.0, 2.0):
            slow = rate * rate_scale
            natural = slow / zeta if zeta < 1.0 else slow * (zeta + math.sqrt(zeta ** 2 - 1.0))
            fit = least_squares(residual, np.log([natural, zeta]), method="lm",
                                xtol=1e-12, ftol=1e-12)
            if fit.success and np.all(np.isfinite(fit.x)) and (
                    best is None or fit.cost < best.cost):
                best = fit
    if best is None:
        raise MeasurementError("the two-pole fit does not converge")

    parameters = np.clip(best.x, limits[0], limits[1])
    natural, zeta = (float(value) for value in np.exp(parameters))
    coefficients, misfit = solve(parameters)
    rms = math.sqrt(np.sum(misfit ** 2) / tau[-1])
    relative = rms / size
    if relative > MAX_FIT_RESIDUAL:
        raise MeasurementError(
            f"the two-pole fit leaves {100.0 * relative:.1f} % of the largest excursion, "
            "so the step response is not one pole pair")

    if zeta > 1.0:
        root = math.sqrt(zeta ** 2 - 1.0)
        result.slow_pole = natural / (zeta + root)
        result.fast_pole = natural * (zeta + root)
        result.zeta = zeta_from_poles(result.slow_pole, result.fast_pole)
        settling = 1.0 / result.slow_pole
    else:
        result.sigma = zeta * natural
        result.omega = natural * math.sqrt(1.0 - zeta ** 2)
        result.zeta = zeta
        settling = 1.0 / result.sigma
    if tau[-1] < MIN_TIME_CONSTANTS * settling:
        raise MeasurementError(
            f"the two-pole fit settles with a time constant of {settling * 1e6:.4g} us, and "
            f"the {tau[-1] * 1e6:.3f} us after the step do not hold {MIN_TIME_CONSTANTS:g} "
            "of them, so vout has not settled")

    result.pm_deg = pm_from_zeta(result.zeta)

    # Spread of zeta and the margin from the noise left by the fit
    variance = 2.0 * best.cost / max(len(tau) - 5, 1)
    try:
        covariance = variance * np.linalg.inv(best.jac.T @ best.jac)
        log_spread = math.sqrt(max(covariance[1, 1], 0.0))
    except np.linalg.LinAlgError:
        log_spread = math.inf
    slope = (pm_from_zeta(zeta * 1.001) - pm_from_zeta(zeta / 1.001)) / (2.0 * math.log(1.001))
    result.zeta_spread = math.expm1(min(log_spread, 100.0))
    result.pm_spread_deg = abs(slope) * log_spread
    if not (result.zeta_spread <= MAX_ZETA_SPREAD and result.pm_spread_deg <= MAX_PM_SPREAD_DEG):
        raise MeasurementError(
            f"the two-pole fit reads zeta {zeta:.3f}, but the noise leaves zeta uncertain by "
            f"{100.0 * result.zeta_spread:.3g} % and the margin by {result.pm_spread_deg:.3g} deg, "
            "so the faster pole is not resolved")

    if zeta > 1.0:
        poles = (f"real poles at {result.slow_pole / (2.0 * math.pi) / 1e6:.4f} and "
                 f"{result.fast_pole / (2.0 * math.pi) / 1e6:.4f} MHz")
    else:
        poles = f"a pole pair ringing at {result.omega / (2.0 * math.pi) / 1e6:.4f} MHz"
    result.notes.append(
        f"two-pole fit zeta {zeta:.4f} ({poles}), spread {100.0 * result.zeta_spread:.2f} % "
        f"in zeta and {result.pm_spread_deg:.2f} deg in margin, "
        f"offset {coefficients[2] * 1e6:+.2f} uV, residual {100.0 * relative:.3f} %")


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def measure(plots):
    plot = find_plot(plots, ("time", "vout", "istep"), "load step")
    return measure_ringing(*clean_record(plot))


def difference(ringing, pm_deg):
    """|pm_ring_deg - pm_deg|, with pm_deg taken as at most 90 deg.

    The second-order relation that turns damping into margin tends to 90 deg as zeta
    grows, so a step cannot tell 95 from 110 deg. Above 90 deg the step is held to
    the relation's own limit instead: a loop that really rings still shows it.
    """
    reachable = min(pm_deg, RELATION_LIMIT_DEG)
    rule = "pm_ring_diff_deg is |pm_ring_deg - pm_deg|"
    if pm_deg > RELATION_LIMIT_DEG:
        rule = (f"pm_ring_diff_deg is |pm_ring_deg - {RELATION_LIMIT_DEG:.0f}|, because the "
                f"second-order relation cannot express the pm_deg of {pm_deg:.2f}")
    return abs(ringing.pm_deg - reachable), rule


def report(ringing):
    lines = [f"pm_ring_deg = {ringing.pm_deg:.2f}"]
    return lines + [f"note: {note}" for note in ringing.notes]


def main(argv=None):
    return command_line("ring.py", "Phase margin from the load step in the stb raw file.",
                        lambda path: report(measure(read_raw(path))), argv)


if __name__ == "__main__":
    sys.exit(main())
