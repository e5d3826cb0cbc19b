# ============================================================================
# test_rawfile.py: ngspice raw file reader tests
# ============================================================================

import numpy as np
import pytest

from meas.rawfile import RawFileError, find_plot, read_raw

RC_DECK = """raw format check
v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1 in a 1k
c1 a 0 1n
.options reltol=1e-5
.control
set num_threads=1
{filetype}
ac dec 10 1 1g
let vx = v(a)
let vy = v(in)
write out.raw vx vy
set appendwrite
ac dec 10 1 1g
let ix = -i(v1)
let iy = v(a)/1k
write out.raw ix iy
tran 5n 5u
let vout = v(a)
let istep = -i(v1)
write out.raw vout istep
.endc
.end
"""

TIME_CONSTANT = 1e3 * 1e-9


# ----------------------------------------------------------------------------
# Real ngspice output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("filetype", ["", "set filetype=ascii"], ids=["binary", "ascii"])
def test_reads_ngspice_output(ngspice, filetype):
    folder = ngspice(RC_DECK.format(filetype=filetype))
    plots = read_raw(folder / "out.raw")

    assert [plot.names for plot in plots] == [
        ["frequency", "vx", "vy"], ["frequency", "ix", "iy"], ["time", "vout", "istep"]]
    assert [plot.is_complex for plot in plots] == [True, True, False]

    frequency = plots[0]["frequency"]
    assert frequency.dtype == float and len(frequency) == 91
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(1e9)

    expected = 1 / (1 + 2j * np.pi * frequency * TIME_CONSTANT)
    np.testing.assert_allclose(plots[0]["vx"], expected, rtol=1e-9, atol=1e-15)
    np.testing.assert_allclose(plots[0]["vy"], 1.0)
    np.testing.assert_allclose(plots[1]["ix"], (1 - expected) / 1e3, rtol=1e-6, atol=1e-15)

    time, vout = plots[2]["time"], plots[2]["vout"]
    assert np.all(np.diff(time) > 0)
    late = time > 1.5e-6
    charged = 1 - np.exp(-(time[late] - 1e-6) / TIME_CONSTANT)
    np.testing.assert_allclose(vout[late], charged, atol=2e-3)
    assert plots[2]["istep"][0] == pytest.approx(0.0, abs=1e-12)
    np.testing.assert_allclose(plots[2]["istep"][late], (1 - charged) / 1e3, atol=2e-6)


def test_binary_and_ascii_agree(ngspice):
    binary = read_raw(ngspice(RC_DECK.format(filetype="")) / "out.raw")
    text = read_raw(ngspice(RC_DECK.format(filetype="set filetype=ascii")) / "out.raw")
    for first, second in zip(binary, text, strict=True):
        for name in first.names:
            np.testing.assert_allclose(first[name], second[name], rtol=1e-14, atol=0)


def test_cases_name_their_generator(cases):
    for path in sorted(cases.glob("*.raw")):
        for plot in read_raw(path):
            assert "tests/cases/make_cases.py" in plot.title, path.name


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("keep", [40, 5000, 20000, -5])
def test_truncated_binary_fails(cases, tmp_path, keep):
    data = (cases / "two_pole.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:keep])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("keep", [300, 6000, 20000, -3])
def test_truncated_ascii_fails(cases, tmp_path, keep):
    data = (cases / "two_pole_ascii.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:keep])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_file_cut_between_plots_lacks_the_step(cases, tmp_path):
    data = (cases / "two_pole.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:data.index(b"Title:", 100)])
    plots = read_raw(path)
    assert len(plots) == 1
    with pytest.raises(RawFileError, match="ix, iy"):
        find_plot(plots, ("frequency", "ix", "iy"), "current injection")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 91", b"No. Points: many", "point count"),
    (b"Flags: complex", b"Flogs: complex", "lacks flags"),
    (b"Values:", b"Numbers:", "expected Binary: or Values:"),
    (b"\t1\tv(vx)\tvoltage", b"\t7\tv(vx)\tvoltage", "variable line"),
    (b" 3\t", b" 4\t", "numbered"),
    (b"e+00,", b"e+0x,", "not a number"),
], ids=["points", "flags", "marker", "variable", "index", "number"])
def test_garbled_ascii_fails(cases, tmp_path, old, new, message):
    data = (cases / "two_pole_ascii.raw").read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_trailing_garbage_fails(cases, tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes((cases / "two_pole.raw").read_bytes() + b"\x07\x00junk\n")
    with pytest.raises(RawFileError, match="unparsed header"):
        read_raw(path)


# ----------------------------------------------------------------------------
# Plot lookup
# ----------------------------------------------------------------------------

def test_plot_found_by_name_not_position(cases):
    plots = read_raw(cases / "two_pole.raw")
    reordered = [plots[2], plots[1], plots[0]]
    assert find_plot(reordered, ("frequency", "vx", "vy"), "voltage injection") is plots[0]
    assert find_plot(reordered, ("time", "vout", "istep"), "load step") is plots[2]


def test_missing_vector_is_named(cases):
    plots = read_raw(cases / "three_pole.raw")
    with pytest.raises(RawFileError, match="no plot holds time, vout, istep for the load step"):
        find_plot(plots, ("time", "vout", "istep"), "load step")


def test_repeated_plot_is_ambiguous(cases):
    plots = read_raw(cases / "two_pole.raw")
    with pytest.raises(RawFileError, match="2 plots hold"):
        find_plot(plots + plots[:1], ("frequency", "vx", "vy"), "voltage injection")
