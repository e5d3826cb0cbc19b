# ============================================================================
# test_loopgain.py: Middlebrook loop gain and margin tests
# ============================================================================

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

import make_cases
from meas.loopgain import injected_loop_gain, margins, measure
from meas.rawfile import MeasurementError, read_raw

FIGURE = re.compile(r"^[a-z_]+ = -?\d+(\.\d+)?$")


def crossing_of(function, low_hz, high_hz):
    return 10.0 ** brentq(lambda exponent: function(10.0 ** exponent),
                          math.log10(low_hz), math.log10(high_hz), xtol=1e-12)


def pole_phase(frequency, *poles_hz):
    return -sum(math.degrees(math.atan(frequency / pole)) for pole in poles_hz)


def magnitude_db(loop_gain):
    return lambda frequency: 20 * math.log10(abs(loop_gain(frequency)))


def figures(stdout):
    lines = stdout.splitlines()
    values = {}
    for line in lines:
        if not line.startswith("note: "):
            assert FIGURE.match(line), line
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------

def test_double_injection_returns_true_loop_gain():
    frequency = np.logspace(0, 9, 73)
    s = 2j * np.pi * frequency
    amplifier = 800 / (1 + s / (2 * np.pi * 3e3)) / (1 + s / (2 * np.pi * 40e6))
    input_side = 1 / (1 / 2e6 + s * 80e-15)
    tap_side = 12e3 + 1 / (s * 5e-12)
    true_gain = amplifier * input_side / (input_side + tap_side)

    probes = []
    for gain, x_side, y_side in zip(amplifier, input_side, tap_side):
        # Series source: vx - vy = 1, i = vx / Zx, vy = -A vx - Zy i
        vx, vy, _ = np.linalg.solve(
            [[1, -1, 0], [-1 / x_side, 0, 1], [gain, 1, y_side]], [1, 0, 0])
        # Shunt source of 1 A: ix = v / Zx, iy = (-A v - v) / Zy, ix = iy + 1
        _, ix, iy = np.linalg.solve(
            [[-1 / x_side, 1, 0], [(gain + 1) / y_side, 0, 1], [0, 1, -1]], [0, 0, 1])
        probes.append((vx, vy, ix, iy))
    vx, vy, ix, iy = np.array(probes).T
    tv, ti = -vy / vx, -iy / ix

    np.testing.assert_allclose((tv * ti - 1) / (tv + ti + 2), true_gain, rtol=1e-9)
    np.testing.assert_allclose(injected_loop_gain(vx, vy, ix, iy), true_gain, rtol=1e-9)
    assert np.max(np.abs(tv / true_gain - 1)) > 0.1
    assert np.max(np.abs(ti / true_gain - 1)) > 0.1


def test_input_without_current_gives_voltage_ratio():
    vx, vy = np.array([0.01 + 0.002j]), np.array([-0.99 + 0.002j])
    np.testing.assert_allclose(injected_loop_gain(vx, vy, np.zeros(1), np.array([-1.0 + 0j])),
                               -vy / vx, rtol=1e-12)


def injection_analyses(x_node, y_node):
    """The stb bench's two AC analyses and raw-file writes, for a deck with these nodes."""
    return f""".control
set num_threads=1
ac dec 20 1 1g
let vx = v({x_node})
let vy = v({y_node})
write stb.raw vx vy
set appendwrite
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let ix = i(vix)
let iy = i(viy)
write stb.raw ix iy
"""


NGSPICE_LOOP = """double injection on a loop of known gain
e1 a 0 x 0 -1000
ra a b 1k
cb b 0 {cb}
e2 ey 0 b 0 1
ry ey y 10k
viy y n 0
vinj p n dc 0 ac 1
vix p x 0
iinj 0 n dc 0 ac 0
rx x 0 50k
cx x 0 1p
""" + injection_analyses("x", "y") + """.endc
.end
"""


def test_ngspice_injection_matches_known_loop(ngspice):
    amplifier_pole_hz = 20e3
    capacitance = 1 / (2 * np.pi * amplifier_pole_hz * 1e3)
    folder = ngspice(NGSPICE_LOOP.format(cb=f"{capacitance:.6e}"))
    result = measure(read_raw(folder / "stb.raw"))

    divider = 50e3 / 60e3
    input_pole_hz = 1 / (2 * np.pi * (50e3 * 10e3 / 60e3) * 1e-12)

    def loop_gain(frequency):
        s = 2j * np.pi * frequency
        return 1000 * divider / (1 + s / (2 * np.pi * amplifier_pole_hz)) / (
            1 + s / (2 * np.pi * input_pole_hz))

    np.testing.assert_allclose(result.gain, loop_gain(result.frequency), rtol=1e-6)
    ugf = crossing_of(magnitude_db(loop_gain), 1e5, 1e9)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert result.pm_deg == pytest.approx(
        180 + pole_phase(ugf, amplifier_pole_hz, input_pole_hz), abs=0.2)


TOY_REGULATOR = """regulator loop of known gain with all three stb plots
vref ref 0 0.6
vgb gb 0 0.5
vpb pb 0 1.5
g1 0 gate inn ref 100u
r1 gate gb 40k
c1 gate 0 1.42p
g2 0 out pb gate 1m
ro out 0 20k
cout out 0 200p
rtop out fb 15k
rbot fb 0 15k
viy fb n 0
vinj p n dc 0 ac 1
vix p inn 0
iinj 0 n dc 0 ac 0
vmeas out l 0
iload l 0 pulse(100u 140u 2u 10n 10n 1 2)
.options reltol=1e-5
""" + injection_analyses("inn", "fb") + """tran 2n 8u
let vout = v(out)
let istep = i(vmeas)
write stb.raw vout istep
.endc
.end
"""


def test_post_script_on_ngspice_regulator(ngspice, run_script):
    folder = ngspice(TOY_REGULATOR)
    done = run_script("stb.py", folder / "stb.raw")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)

    gate_pole_hz = 1 / (2 * np.pi * 40e3 * 1.42e-12)
    output_pole_hz = 1 / (2 * np.pi * 12e3 * 200e-12)

    def loop_gain(frequency):
        s = 2j * np.pi * frequency
        return (100e-6 * 40e3 * 1e-3 * 12e3 * 0.5
                / (1 + s / (2 * np.pi * gate_pole_hz)) / (1 + s / (2 * np.pi * output_pole_hz)))

    ugf = crossing_of(magnitude_db(loop_gain), 1e4, 1e9)
    assert values["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert values["pm_deg"] == pytest.approx(
        180 + pole_phase(ugf, gate_pole_hz, output_pole_hz), abs=0.2)
    assert values["pm_ring_diff_deg"] < 5


# ----------------------------------------------------------------------------
# Synthetic loops from raw files
# ----------------------------------------------------------------------------

def test_two_pole_reads_sixty_degrees(cases):
    result = measure(read_raw(cases / "two_pole.raw"))
    analytic = 180 + pole_phase(make_cases.CROSSING_HZ, make_cases.FIRST_POLE_HZ,
                                make_cases.SECOND_POLE_HZ)

    assert result.pm_deg == pytest.approx(60, abs=1)
    assert result.pm_deg == pytest.approx(analytic, abs=0.1)
    assert result.ugf_hz == pytest.approx(make_cases.CROSSING_HZ, rel=0.005)
    assert result.phase_deg[0] == pytest.approx(0, abs=1)
    assert -180 < result.phase_deg[-1] < -179

    end_gain = make_cases.two_pole(1e9)
    assert result.gm_db == pytest.approx(-20 * math.log10(abs(end_gain)), abs=0.01)
    assert not result.phase_crossings
    assert any("end of the sweep" in note for note in result.notes)


def test_ascii_two_pole_reads_sixty_degrees(cases):
    result = measure(read_raw(cases / "two_pole_ascii.raw"))
    assert result.pm_deg == pytest.approx(60, abs=1)
    assert result.ugf_hz == pytest.approx(make_cases.CROSSING_HZ, rel=0.01)


def test_third_pole_does_not_wrap(cases):
    result = measure(read_raw(cases / "three_pole.raw"))
    poles = (make_cases.FIRST_POLE_HZ, make_cases.SECOND_POLE_HZ, make_cases.THIRD_POLE_HZ)

    assert np.max(np.abs(np.diff(result.phase_deg))) < 10
    assert result.phase_deg[-1] == pytest.approx(pole_phase(1e9, *poles), abs=0.1)
    assert result.phase_deg[-1] < -260

    ugf = crossing_of(magnitude_db(make_cases.three_pole), 1e5, 1e8)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.005)
    assert result.pm_deg == pytest.approx(180 + pole_phase(ugf, *poles), abs=0.1)

    phase_crossover = crossing_of(lambda f: pole_phase(f, *poles) + 180, 1e5, 1e8)
    assert len(result.phase_crossings) == 1
    assert result.phase_crossings[0].frequency_hz == pytest.approx(phase_crossover, rel=0.005)
    analytic_gm = -20 * math.log10(abs(make_cases.three_pole(phase_crossover)))
    assert result.gm_db == pytest.approx(analytic_gm, abs=0.05)
    assert 5 < result.gm_db < 20


def test_swapped_injections_fail(cases, run_script):
    done = run_script("loopgain.py", cases / "swapped.raw")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "vx and vy swapped" in done.stderr and "ix and iy swapped" in done.stderr


def test_positive_feedback_fails(cases):
    with pytest.raises(MeasurementError, match="near \\+/-180 deg"):
        measure(read_raw(cases / "positive.raw"))


def test_low_loop_gain_fails(tmp_path):
    path = tmp_path / "low.raw"
    frequency = make_cases.SWEEP_HZ
    weak = make_cases.two_pole(frequency) / 2000
    make_cases.write_raw(path, "low loop gain", make_cases.loop_plots(frequency, weak))
    with pytest.raises(MeasurementError, match="14.0 dB, under 20 dB"):
        measure(read_raw(path))


def test_sweeps_must_share_points(tmp_path):
    path = tmp_path / "grids.raw"
    voltage = make_cases.loop_plots(make_cases.SWEEP_HZ, make_cases.two_pole(make_cases.SWEEP_HZ))
    current = make_cases.loop_plots(make_cases.COARSE_SWEEP_HZ,
                                    make_cases.two_pole(make_cases.COARSE_SWEEP_HZ))
    make_cases.write_raw(path, "two sweeps", [voltage[0], current[1]])
    with pytest.raises(MeasurementError, match="same frequency points"):
        measure(read_raw(path))


# ----------------------------------------------------------------------------
# Worst of several crossings
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 9, 901)


def shaped_gain(gain_knots, phase_knots):
    exponent = np.log10(FREQUENCY)
    gain_db = np.interp(exponent, *zip(*gain_knots))
    phase = np.interp(exponent, *zip(*phase_knots))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_knots, worst_pm, worst_exponent", [
    ([(0, -90), (9, -170)], 180 - 90 - 80 * 5.5 / 9, 5.5),
    ([(0, -170), (9, -90)], 180 - 170 + 80 * 2.4 / 9, 2.4),
], ids=["worst_last", "worst_first"])
def test_worst_phase_margin_in_either_order(phase_knots, worst_pm, worst_exponent):
    # |T| falls through 0 dB at 10^2.4 Hz, rises through it at 10^4.5 and falls again at 10^5.5
    gain_knots = [(0, 40), (3, -10), (4, -10), (5, 10), (6, -10), (9, -70)]
    result = margins(FREQUENCY, shaped_gain(gain_knots, phase_knots))
    assert [round(math.log10(found.frequency_hz), 6) for found in result.unity] == [2.4, 4.5, 5.5]
    assert result.pm_deg == pytest.approx(worst_pm, abs=1e-6)
    assert result.ugf_hz == pytest.approx(10 ** worst_exponent, rel=1e-6)
    assert any("crosses 0 dB 3 times" in note for note in result.notes)


@pytest.mark.parametrize("gain_knots, worst_gm", [
    ([(0, 20), (1, -10), (2.7, -8), (3.5, -20), (5, -30), (9, -60)], 8),
    ([(0, 20), (1, -10), (2.7, -30), (3.5, -20), (5, -8), (9, -60)], 8),
], ids=["worst_first", "worst_last"])
def test_worst_gain_margin_in_either_order(gain_knots, worst_gm):
    # The phase reaches -180 deg at 10^2.7 Hz, comes back at 10^3.5 and reaches it again at 10^5
    phase_knots = [(0, -90), (3, -190), (4, -170), (6, -190), (9, -200)]
    result = margins(FREQUENCY, shaped_gain(gain_knots, phase_knots))
    assert [round(math.log10(found.frequency_hz), 6)
            for found in result.phase_crossings] == [2.7, 3.5, 5.0]
    margins_db = sorted(-found.gain_db for found in result.phase_crossings)
    assert margins_db[0] == pytest.approx(worst_gm, abs=1e-6)
    assert margins_db[1] > worst_gm + 5
    assert result.gm_db == pytest.approx(worst_gm, abs=1e-6)


def test_no_unity_crossing_fails():
    with pytest.raises(MeasurementError, match="never crosses 0 dB"):
        margins(FREQUENCY, shaped_gain([(0, 60), (9, 10)], [(0, -90), (9, -120)]))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_script_prints_all_figures(cases, run_script):
    done = run_script("stb.py", cases / "two_pole.raw")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"pm_deg", "gm_db", "ugf_hz", "pm_ring_deg", "pm_ring_diff_deg"}
    assert values["pm_deg"] == pytest.approx(60, abs=1)
    assert values["ugf_hz"] == pytest.approx(make_cases.CROSSING_HZ, rel=0.005)
    assert values["pm_ring_deg"] == pytest.approx(values["pm_deg"], abs=1)
    assert values["pm_ring_diff_deg"] == pytest.approx(
        abs(values["pm_ring_deg"] - values["pm_deg"]), abs=0.011)
    assert "note: pm_ring_diff_deg is |pm_ring_deg - pm_deg|" in done.stdout


def test_post_script_expands_run_folder(cases, run_script):
    done = run_script("stb.py", "$SIGNOFF_DIR/two_pole.raw",
                      environment={"SIGNOFF_DIR": str(cases)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("pm_deg = 59.97\n")


def test_loopgain_script_alone(cases, run_script):
    done = run_script("loopgain.py", cases / "three_pole.raw")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"pm_deg", "gm_db", "ugf_hz"}


def test_post_script_needs_the_step(cases, run_script):
    done = run_script("stb.py", cases / "three_pole.raw")
    assert done.returncode == 1
    assert "no plot holds time, vout, istep" in done.stderr


def test_loopgain_needs_both_injections(cases, run_script):
    done = run_script("loopgain.py", cases / "ring_66.raw")
    assert done.returncode == 1
    assert "no plot holds frequency, vx, vy" in done.stderr


@pytest.mark.parametrize("script", ["stb.py", "loopgain.py", "ring.py"])
def test_scripts_reject_bad_input(cases, run_script, tmp_path, script):
    missing = run_script(script, tmp_path / "absent.raw")
    assert missing.returncode == 1 and "no such raw file" in missing.stderr

    cut = tmp_path / "cut.raw"
    cut.write_bytes((cases / "two_pole.raw").read_bytes()[:-100])
    truncated = run_script(script, cut)
    assert truncated.returncode == 1 and "truncated" in truncated.stderr

    assert run_script(script).returncode == 2
    extra = run_script(script, cases / "two_pole.raw", cases / "two_pole.raw")
    assert extra.returncode == 2 and "usage" in extra.stderr
