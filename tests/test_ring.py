# ============================================================================
# test_ring.py: load-step ringing and phase-margin bound tests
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


@pytest.mark.parametrize("pm_deg", [45.0, 66.0, 72.0, 84.0])
def test_margin_matches_loop_with_that_margin(pm_deg):
    assert ring.pm_from_zeta(damping(make_cases.ideal_loop_poles(pm_deg))) == pytest.approx(
        pm_deg, abs=1e-9)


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

    assert result.resolved and result.figure_name == "pm_ring_deg"
    assert result.pm_deg == pytest.approx(pm_deg, abs=2)
    assert result.omega == pytest.approx(abs(poles[0].imag), rel=0.01)
    assert result.step_a == pytest.approx(make_cases.LOAD_STEP, rel=1e-9)
    assert result.edge_s == pytest.approx(EDGE_MIDDLE, abs=1e-9)
    assert result.first_v < 0 < result.second_v


def test_overdamped_step_gives_bound(cases):
    result = ring.measure(read_raw(cases / "ring_over.raw"))
    assert not result.resolved and result.figure_name == "pm_ring_bound_deg"
    assert math.isnan(result.omega)

    # The floor is the solver tolerance at 1.2 V, since 2 uV of noise lies below it
    _, clean, _ = make_cases.load_step(make_cases.ideal_loop_poles(84.0), noise_rms=0.0)
    dip = np.max(np.abs(clean - make_cases.VOUT))
    floor = 1e-5 * 1.2 + 1e-6
    decrement = -math.log(floor / dip)
    expected = ring.pm_from_zeta(decrement / math.sqrt(math.pi ** 2 + decrement ** 2))
    assert result.floor_v == pytest.approx(floor, rel=1e-3)
    assert result.first_v == pytest.approx(-dip, rel=0.01)
    assert result.pm_deg == pytest.approx(expected, abs=0.2)
    assert 65 < result.pm_deg < 84

    spread, rule = ring.difference(result, 84.0)
    assert spread == 0.0
    assert "shortfall" in rule


def test_difference_of_a_bound_is_its_shortfall(cases):
    result = ring.measure(read_raw(cases / "ring_over.raw"))
    assert ring.difference(result, 60.0)[0] == pytest.approx(result.pm_deg - 60.0)
    assert ring.difference(result, result.pm_deg + 3.0)[0] == 0.0


def test_difference_of_resolved_ringing_is_absolute(cases):
    result = ring.measure(read_raw(cases / "ring_66.raw"))
    assert ring.difference(result, result.pm_deg - 4.0)[0] == pytest.approx(4.0)
    assert ring.difference(result, result.pm_deg + 7.0)[0] == pytest.approx(7.0)


def test_noise_above_the_ringing_gives_bound():
    # At 72 deg the second extremum is about 30 uV, so 20 uV of noise must hide it
    record = make_cases.load_step(make_cases.ideal_loop_poles(72.0), noise_rms=20e-6, seed=7)
    result = ring.measure_ringing(*record)
    assert not result.resolved
    assert result.floor_v > 60e-6
    assert 50 < result.pm_deg < 72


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
# Records that must fail
# ----------------------------------------------------------------------------

def test_reversed_load_current_fails():
    time, vout, istep = make_cases.load_step(make_cases.ideal_loop_poles(66.0), seed=8)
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
