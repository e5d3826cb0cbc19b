# ============================================================================
# test_ring.py: load-step ringing and two-pole fit tests
# ============================================================================

import math

import numpy as np
import pytest

import make_cases
from meas import ring
from meas.rawfile import MeasurementError, read_raw

EDGE_MIDDLE = make_cases.STEP_START + make_cases.STEP_EDGE / 2


def damping(poles):
    first, second = poles
    return float(np.real(-(first + second) / (2 * np.sqrt(first * second))))


# ----------------------------------------------------------------------------
# Second-order relation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zeta, pm_deg", [(0.5, 51.83), (0.6, 59.19), (0.7, 65.16)])
def test_margin_of_textbook_damping(zeta, pm_deg):
    assert ring.pm_from_zeta(zeta) == pytest.approx(pm_deg, abs=0.01)


@pytest.mark.parametrize("pm_deg", [45.0, 66.0, 72.0, 80.0, 84.0, 88.0])
def test_margin_matches_loop_with_that_margin(pm_deg):
    assert ring.pm_from_zeta(damping(make_cases.ideal_loop_poles(pm_deg))) == pytest.approx(
        pm_deg, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(1e6, 4e6), (4e6, 1e6), (2e6, 50e6), (50e6, 2e6)])
def test_damping_of_real_poles_in_either_order(slow, fast):
    zeta = ring.zeta_from_poles(slow, fast)
    assert zeta == pytest.approx(damping((-slow, -fast)), rel=1e-12)
    assert zeta == pytest.approx((1 + fast / slow) / (2 * math.sqrt(fast / slow)), rel=1e-12)
    assert ring.zeta_from_poles(slow, slow) == pytest.approx(1.0)


def test_second_order_margin_never_reaches_90():
    # K/(s(s+a)) tops out at 90 deg, and a 100 deg margin needs a pole in the right half plane
    zetas = [1.0, 1.3, 2.5, 10.0, 1e3]
    margins = [ring.pm_from_zeta(zeta) for zeta in zetas]
    assert margins == sorted(margins) and margins[-1] < 90
    assert margins[0] == pytest.approx(76.35, abs=0.01)
    assert np.all(make_cases.ideal_loop_poles(100.0).real > 0)


def test_bound_grows_as_the_floor_falls():
    bounds = [ring.pm_from_zeta(ring.zeta_from_ratio(ratio)) for ratio in (0.04, 0.01, 1e-3)]
    assert bounds[0] == pytest.approx(66, abs=0.3)
    assert bounds == sorted(bounds) and bounds[-1] < 80


# ----------------------------------------------------------------------------
# Synthetic steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, pm_deg", [("ring_66", 66.0), ("ring_72", 72.0)])
def test_resolved_ringing_reads_margin(cases, name, pm_deg):
    result = ring.measure(read_raw(cases / f"{name}.raw"))
    poles = make_cases.ideal_loop_poles(pm_deg)

    assert result.resolved and ring.report(result)[0].startswith("pm_ring_deg = ")
    assert result.pm_deg == pytest.approx(pm_deg, abs=2)
    assert result.omega == pytest.approx(abs(poles[0].imag), rel=0.01)
    assert result.step_a == pytest.approx(make_cases.LOAD_STEP, rel=1e-9)
    assert result.edge_s == pytest.approx(EDGE_MIDDLE, abs=1e-9)
    assert result.first_v < 0 < result.second_v


def test_overdamped_step_reads_margin(cases):
    result = ring.measure(read_raw(cases / "ring_over.raw"))
    assert not result.resolved and ring.report(result)[0].startswith("pm_ring_deg = ")
    assert math.isnan(result.omega)

    # The floor is the solver tolerance at 1.2 V, since 2 uV of noise lies below it
    poles = make_cases.ideal_loop_poles(84.0)
    _, clean, _ = make_cases.load_step(poles, noise_rms=0.0)
    dip = np.max(np.abs(clean - make_cases.VOUT))
    floor = 1e-5 * 1.2 + 1e-6
    decrement = -math.log(floor / dip)
    expected = ring.pm_from_zeta(decrement / math.sqrt(math.pi ** 2 + decrement ** 2))
    assert result.floor_v == pytest.approx(floor, rel=1e-3)
    assert result.first_v == pytest.approx(-dip, rel=0.01)
    assert result.bound_deg == pytest.approx(expected, abs=0.2)
    assert 65 < result.bound_deg < 84

    # The fit reads the loop itself
    assert result.pm_deg == pytest.approx(84.0, abs=2)
    assert result.zeta == pytest.approx(damping(poles), rel=0.02)
    assert result.slow_pole == pytest.approx(-poles.real.max(), rel=0.02)
    assert result.fast_pole == pytest.approx(-poles.real.min(), rel=0.02)

    spread, rule = ring.difference(result, 84.0)
    assert spread == pytest.approx(abs(result.pm_deg - 84.0)) and spread < 2
    assert rule == "pm_ring_diff_deg is |pm_ring_deg - pm_deg|"


def test_difference_of_an_overdamped_fit_is_absolute(cases):
    result = ring.measure(read_raw(cases / "ring_over.raw"))
    assert ring.difference(result, 60.0)[0] == pytest.approx(result.pm_deg - 60.0)
    assert ring.difference(result, result.pm_deg + 3.0)[0] == pytest.approx(3.0)


def test_difference_of_resolved_ringing_is_absolute(cases):
    result = ring.measure(read_raw(cases / "ring_66.raw"))
    assert ring.difference(result, result.pm_deg - 4.0)[0] == pytest.approx(4.0)
    assert ring.difference(result, result.pm_deg + 7.0)[0] == pytest.approx(7.0)


def test_noise_above_the_ringing_leaves_it_to_the_fit():
    # At 72 deg the second extremum is about 30 uV, so 20 uV of noise must hide it
    record = make_cases.load_step(make_cases.ideal_loop_poles(72.0), noise_rms=20e-6, seed=7)
    result = ring.measure_ringing(*record)
    assert not result.resolved
    assert result.floor_v > 60e-6
    assert 50 < result.bound_deg < 72
    assert result.pm_deg == pytest.approx(72, abs=2)
    assert result.zeta < 1 and math.isnan(result.slow_pole)


def test_falling_step_rings_upward():
    record = make_cases.load_step(make_cases.ideal_loop_poles(66.0),
                                  step=-make_cases.LOAD_STEP, seed=5)
    result = ring.measure_ringing(*record)
    assert result.step_a == pytest.approx(-make_cases.LOAD_STEP)
    assert result.first_v > 0 > result.second_v
    assert result.resolved and result.pm_deg == pytest.approx(66, abs=2)


def test_edge_is_found_from_the_data():
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(66.0), seed=6)
    shift = 1.5e-6
    later = np.interp(time - shift, time, istep, left=0.0)
    settled = np.interp(time - shift, time, vout, left=vout[0])
    result = ring.measure_ringing(time, settled, later)
    assert result.edge_s == pytest.approx(EDGE_MIDDLE + shift, abs=1e-9)
    assert result.pm_deg == pytest.approx(66, abs=2)


# ----------------------------------------------------------------------------
# Overdamped steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(make_cases.OVERDAMPED_CASES))
def test_overdamped_case_reads_its_poles(cases, name):
    zeta = make_cases.OVERDAMPED_CASES[name][0]
    poles = -make_cases.damped_poles(zeta, make_cases.OVERDAMPED_HZ).real
    result = ring.measure(read_raw(cases / f"{name}.raw"))

    assert not result.resolved and math.isnan(result.omega)
    assert result.zeta == pytest.approx(zeta, rel=0.02)
    assert result.slow_pole == pytest.approx(poles.min(), rel=0.02)
    assert result.fast_pole == pytest.approx(poles.max(), rel=0.02)
    assert result.pm_deg == pytest.approx(ring.pm_from_zeta(zeta), abs=0.2)
    assert result.step_a == pytest.approx(make_cases.LOAD_STEP, rel=1e-9)
    assert result.edge_s == pytest.approx(EDGE_MIDDLE, abs=1e-9)
    assert result.first_v < 0


@pytest.mark.parametrize("zeta", [1.3, 2.5])
def test_overdamped_poles_in_either_order(zeta):
    poles = make_cases.damped_poles(zeta, make_cases.OVERDAMPED_HZ)
    forward = ring.measure_ringing(*make_cases.load_step(poles, seed=15))
    backward = ring.measure_ringing(*make_cases.load_step(poles[::-1], seed=15))
    assert poles[0].real < poles[1].real
    for result in (forward, backward):
        assert result.slow_pole == pytest.approx(-poles[1].real, rel=0.02)
        assert result.fast_pole == pytest.approx(-poles[0].real, rel=0.02)
    assert backward.zeta == pytest.approx(forward.zeta, rel=1e-6)


@pytest.mark.parametrize("zeta", [1.3, 2.5])
def test_falling_overdamped_step_moves_upward(zeta):
    poles = make_cases.damped_poles(zeta, make_cases.OVERDAMPED_HZ)
    record = make_cases.load_step(poles, step=-make_cases.LOAD_STEP, seed=16)
    result = ring.measure_ringing(*record)
    assert result.step_a == pytest.approx(-make_cases.LOAD_STEP)
    assert result.first_v > 0 and not result.resolved
    assert result.zeta == pytest.approx(zeta, rel=0.02)


def test_overdamped_edge_is_found_from_the_data():
    poles = make_cases.damped_poles(2.5, make_cases.OVERDAMPED_HZ)
    time, vout, istep = make_cases.load_step(poles, seed=17)
    shift = 1.5e-6
    later = np.interp(time - shift, time, istep, left=0.0)
    settled = np.interp(time - shift, time, vout, left=vout[0])
    result = ring.measure_ringing(time, settled, later)
    assert result.edge_s == pytest.approx(EDGE_MIDDLE + shift, abs=1e-9)
    assert result.zeta == pytest.approx(2.5, rel=0.02)


# Zero at the origin as the cases are built, and at -a as (1/sC)/(1 + K/(s(s+a))) has it
@pytest.mark.parametrize("output_zero", [False, True])
@pytest.mark.parametrize("pm_deg", [78.0, 80.0, 84.0, 86.0])
def test_overdamped_loop_reads_its_margin(pm_deg, output_zero):
    zero = make_cases.loop_output_zero(pm_deg) if output_zero else 0.0
    record = make_cases.load_step(make_cases.ideal_loop_poles(pm_deg), seed=18, zero=zero)
    result = ring.measure_ringing(*record)
    assert not result.resolved
    assert result.pm_deg == pytest.approx(pm_deg, abs=2)
    assert ring.difference(result, pm_deg)[0] < 2


def test_loop_at_88_deg_reads_its_margin_or_fails():
    poles = make_cases.ideal_loop_poles(88.0)
    result = ring.measure_ringing(*make_cases.load_step(poles, seed=18))
    assert result.pm_deg == pytest.approx(88.0, abs=2)

    # The loop's own output zero lies close to the 4 ns pole and leaves it too weak to fit
    record = make_cases.load_step(poles, seed=18, zero=make_cases.loop_output_zero(88.0))
    with pytest.raises(MeasurementError, match="faster pole is not resolved"):
        ring.measure_ringing(*record)


def lead_loop(pm_deg, pole_ratio=10.0):
    """Closed-loop poles and output zero of K(s+z)/(s(s+p)), p at pole_ratio times the crossing."""
    crossing = 2 * math.pi * make_cases.CROSSING_HZ
    pole = pole_ratio * crossing
    zero = crossing / math.tan(math.radians(pm_deg - 90.0) + math.atan(1.0 / pole_ratio))
    gain = crossing * math.hypot(crossing, pole) / math.hypot(crossing, zero)
    return np.roots([1.0, pole + gain, gain * zero]), pole


@pytest.mark.xfail(strict=True, reason="the second-order relation stays below 90 deg, and "
                   "a loop with a margin of 90 deg or more is not a K/(s(s+a)) loop")
@pytest.mark.parametrize("pm_deg", [90.0, 100.0])
def test_overdamped_loop_above_90_reads_its_margin(pm_deg):
    poles, zero = lead_loop(pm_deg)
    result = ring.measure_ringing(*make_cases.load_step(poles, seed=19, zero=zero))
    assert result.pm_deg == pytest.approx(pm_deg, abs=2)


# Near 90 deg the zero sits on the second pole and the fit cannot resolve the fast pole
@pytest.mark.parametrize("pm_deg", [95.0, 100.0, 110.0])
def test_loop_above_90_is_held_to_the_relation_limit(pm_deg):
    poles, zero = lead_loop(pm_deg)
    result = ring.measure_ringing(*make_cases.load_step(poles, seed=19, zero=zero))
    spread, rule = ring.difference(result, pm_deg)

    assert spread == pytest.approx(abs(result.pm_deg - 90.0))
    assert spread < 10
    if pm_deg > 90.0:
        assert "cannot express" in rule


def test_ringing_loop_claimed_above_90_is_caught(cases):
    result = ring.measure(read_raw(cases / "ring_66.raw"))
    assert ring.difference(result, 110.0)[0] == pytest.approx(90.0 - result.pm_deg)
    assert ring.difference(result, 110.0)[0] > 20


def test_limit_applies_only_above_90(cases):
    result = ring.measure(read_raw(cases / "ring_over.raw"))
    below, above = ring.difference(result, 89.0), ring.difference(result, 91.0)
    assert below[0] == pytest.approx(abs(result.pm_deg - 89.0))
    assert above[0] == pytest.approx(abs(result.pm_deg - 90.0))
    assert below[1] == "pm_ring_diff_deg is |pm_ring_deg - pm_deg|"


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pm_deg", [66.0, 84.0])
def test_reversed_load_current_fails(pm_deg):
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(pm_deg), seed=8)
    with pytest.raises(MeasurementError, match="not the load current drawn from vout"):
        ring.measure_ringing(time, vout, -istep)


def test_pulse_instead_of_step_fails():
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(66.0), seed=9)
    pulse = np.where(time > 5e-6, 0.0, istep)
    with pytest.raises(MeasurementError, match="one step"):
        ring.measure_ringing(time, vout, pulse)


def test_step_without_quiet_start_fails():
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(66.0), seed=10)
    with pytest.raises(MeasurementError, match="before the step"):
        ring.measure_ringing(time[140:], vout[140:], istep[140:])


def test_flat_output_fails():
    time, _, istep = make_cases.load_step(make_cases.ideal_loop_poles(66.0), seed=11)
    with pytest.raises(MeasurementError, match="within the"):
        ring.measure_ringing(time, np.full_like(time, 1.2), istep)


def garbled_step(shape, seed):
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(84.0), seed=seed)
    after = time > make_cases.STEP_START + make_cases.STEP_EDGE
    return time, np.where(after, shape(time - make_cases.STEP_START), vout), istep


def test_sag_without_settling_fails():
    record = garbled_step(lambda elapsed: make_cases.VOUT - 2e3 * elapsed, seed=20)
    with pytest.raises(MeasurementError, match="vout has not settled"):
        ring.measure_ringing(*record)


def test_slow_exponential_sag_fails():
    record = garbled_step(lambda elapsed: make_cases.VOUT - 2e-3 * (1 - np.exp(-elapsed / 3e-6)),
                          seed=21)
    with pytest.raises(MeasurementError, match="vout has not settled"):
        ring.measure_ringing(*record)


def test_held_dip_is_not_one_pole_pair():
    record = garbled_step(lambda elapsed: np.where(elapsed < 2e-6, make_cases.VOUT - 1e-3,
                                                   make_cases.VOUT), seed=22)
    with pytest.raises(MeasurementError, match="two-pole fit leaves .* not one pole pair"):
        ring.measure_ringing(*record)


@pytest.mark.parametrize("seed", [23, 24, 25, 26])
def test_noise_after_the_step_fails(seed):
    rng = np.random.default_rng(seed)
    record = garbled_step(lambda elapsed: make_cases.VOUT - 1e-3 * (elapsed > 0)
                          + rng.normal(0.0, 100e-6, len(elapsed)), seed=seed)
    with pytest.raises(MeasurementError):
        ring.measure_ringing(*record)


def test_unresolved_fast_pole_fails():
    # At 89 deg the faster pole's time constant is 2 ns against a 7 ns time step
    record = make_cases.load_step(make_cases.ideal_loop_poles(89.0), seed=27)
    with pytest.raises(MeasurementError, match="faster pole is not resolved"):
        ring.measure_ringing(*record)


def test_nan_in_record_fails(cases, tmp_path):
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(66.0), seed=12)
    vout[500] = np.nan
    path = tmp_path / "nan.raw"
    make_cases.write_raw(path, "nan", [make_cases.transient_plot(time, vout, istep)])
    with pytest.raises(MeasurementError, match="NaN"):
        ring.measure(read_raw(path))


# ----------------------------------------------------------------------------
# Real ngspice transient
# ----------------------------------------------------------------------------

TANK_DECK = """series RLC under a load step
vsup sup 0 1.2
rs sup m {resistance}
ls m out {inductance}
cout out 0 200p
vmeas out l 0
iload l 0 pulse(0 40u 2u 10n 10n 1 2)
.options reltol=1e-5
.control
set num_threads=1
tran 5n 8u
let vout = v(out)
let istep = i(vmeas)
write step.raw vout istep
.endc
.end
"""


def test_ngspice_tank_damping(ngspice, run_script):
    inductance, capacitance, zeta = 31.7e-6, 200e-12, 0.7
    resistance = 2 * zeta * math.sqrt(inductance / capacitance)
    folder = ngspice(TANK_DECK.format(resistance=f"{resistance:.6g}", inductance=inductance))
    result = ring.measure(read_raw(folder / "step.raw"))

    natural = 1 / math.sqrt(inductance * capacitance)
    assert result.resolved
    assert result.zeta == pytest.approx(zeta, rel=0.01)
    assert result.omega == pytest.approx(natural * math.sqrt(1 - zeta ** 2), rel=0.01)
    assert result.edge_s == pytest.approx(2e-6 + 5e-9, abs=2e-9)
    assert result.final_v == pytest.approx(1.2 - 40e-6 * resistance, abs=1e-5)

    done = run_script("ring.py", folder / "step.raw")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"pm_ring_deg = {ring.pm_from_zeta(result.zeta):.2f}\n")


def test_ngspice_overdamped_tank(ngspice, run_script):
    inductance, capacitance, zeta = 31.7e-6, 200e-12, 2.0
    resistance = 2 * zeta * math.sqrt(inductance / capacitance)
    folder = ngspice(TANK_DECK.format(resistance=f"{resistance:.6g}", inductance=inductance))
    result = ring.measure(read_raw(folder / "step.raw"))

    # Poles of s^2 LC + s RC + 1
    poles = np.sort(-np.roots([inductance * capacitance, resistance * capacitance, 1.0]).real)
    assert not result.resolved
    assert result.zeta == pytest.approx(zeta, rel=0.02)
    assert result.slow_pole == pytest.approx(poles[0], rel=0.02)
    assert result.fast_pole == pytest.approx(poles[1], rel=0.02)
    assert result.final_v == pytest.approx(1.2 - 40e-6 * resistance, abs=1e-5)

    done = run_script("ring.py", folder / "step.raw")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"pm_ring_deg = {result.pm_deg:.2f}\n")
    assert "two-pole fit zeta" in done.stdout


def test_script_fails_on_a_sag_without_settling(tmp_path, run_script):
    time, vout, istep = garbled_step(lambda elapsed: make_cases.VOUT - 2e3 * elapsed, seed=29)
    path = tmp_path / "sag.raw"
    make_cases.write_raw(path, "sag", [make_cases.transient_plot(time, vout, istep)])
    done = run_script("ring.py", path)
    assert done.returncode != 0 and done.stdout == ""
    assert "vout has not settled" in done.stderr
