#!/usr/bin/env python3
# ============================================================================
# plots.py: datasheet figures from the project's own bench runs
# ============================================================================
"""Runs the benches that the datasheet shows through `signoff sim`, with the drawn
core extracted, and draws their waveforms and responses into doc/figures/."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import loopgain  # noqa: E402
from meas.rawfile import read_raw  # noqa: E402

CONFIG = "signoff/thrift_rail.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RUNS = [("stb", corner) for corner in CORNERS] + [("wake", corner) for corner in CORNERS] + \
       [("psrr", corner) for corner in CORNERS] + [("noise", corner) for corner in CORNERS] + \
       [("load", "tt"), ("edges", "tt"), ("pd", "tt")]


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(out, bench, corner):
    folder = out / f"{bench}-{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}-{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"signoff sim {bench} at {corner} exited with {done.returncode}")
    return folder


def raw_files(folder, name):
    found = sorted(folder.glob(f"spec/*/*/{name}"))
    if not found:
        fail(f"no {name} under {folder}")
    return found


def vectors(path, plot=0):
    plots = read_raw(path)
    if len(plots) <= plot:
        fail(f"{path} has no plot {plot}")
    return {name: np.asarray(value) for name, value in plots[plot].vectors.items()}


def save(figure, name, out):
    figure.tight_layout()
    path = ROOT / "doc" / "figures" / name
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def loop_gain(folders, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner in CORNERS:
        for path in raw_files(folders[("stb", corner)], "stb.raw"):
            load = path.parent.name.split("_iload_")[-1]
            if load not in ("0", "2m"):
                continue
            result = loopgain.measure(read_raw(path))
            style = "-" if load == "0" else "--"
            label = f"{corner}, {'no load' if load == '0' else '2 mA'}: PM {result.pm_deg:.1f} deg"
            magnitude.semilogx(result.frequency, 20 * np.log10(np.abs(result.gain)), style,
                               color=COLOURS[corner], label=label)
            phase.semilogx(result.frequency, result.phase_deg, style, color=COLOURS[corner])
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg, unwrapped)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    magnitude.grid(True, which="both", alpha=0.3)
    phase.grid(True, which="both", alpha=0.3)
    save(figure, "loop_gain.png", out)


def wake(folders, out):
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        data = vectors(raw_files(folders[("wake", corner)], "wake.raw")[0])
        time = np.real(data["time"]) * 1e6
        analog.plot(time, np.real(data["vout"]), color=COLOURS[corner], label=f"VOUT, {corner}")
        analog.plot(time, np.real(data["xdut.xloop.gate"]), ":", color=COLOURS[corner],
                    label=f"pass gate, {corner}")
        if corner == "tt":
            for offset, name in enumerate(["en", "bias_en", "bias_ok", "loop_en", "pg"]):
                level = np.real(data[name]) / np.max(np.real(data[name]))
                logic.plot(time, 0.8 * level + 1.2 * (4 - offset), color="black")
                logic.text(-0.2, 1.2 * (4 - offset) + 0.2, name, ha="right", fontsize=8)
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=2)
    analog.grid(True, alpha=0.3)
    logic.set_yticks([])
    logic.set_xlabel("time (us), enable at 1 us, 1 mA load; logic shown at tt")
    logic.set_xlim(-1.5, 12)
    save(figure, "wake.png", out)


def power_down(folders, out):
    data = vectors(raw_files(folders[("pd", "tt")], "pd.raw")[0])
    time = np.real(data["time"]) * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(time, np.real(data["vout"]), label="VOUT")
    axis.plot(time, np.real(data["en"]), label="enable")
    axis.plot(time, np.real(data["pg"]), label="power-good")
    axis.set_xlabel("time (us), tt, 1 mA load")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, "power_down.png", out)


def load_steps(folders, out):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5))
    # from the settled output onwards, after each bench's own wake-up
    for axis, bench, start_us, title in [
            (axes[0], "load", 20.0, "0.1 to 2 mA and back, 10 us edges"),
            (axes[1], "edges", 12.0, "0 to 2 mA and back, edges of 10 ns, 1 us and 10 us")]:
        data = vectors(raw_files(folders[(bench, "tt")], f"{bench}.raw")[0])
        time = np.real(data["time"]) * 1e6
        shown = time >= start_us
        axis.plot(time[shown], np.real(data["vout"])[shown] * 1e3, color="tab:blue")
        axis.set_ylabel("VOUT (mV)", color="tab:blue")
        current = axis.twinx()
        current.plot(time[shown], np.real(data["@iload[current]"])[shown] * 1e3, color="tab:orange")
        current.set_ylabel("load (mA)", color="tab:orange")
        axis.set_title(f"{title}, tt", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[1].set_xlabel("time (us)")
    save(figure, "load_steps.png", out)


def psrr(folders, out):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        data = vectors(raw_files(folders[("psrr", corner)], "psrr.raw")[0])
        frequency = np.real(data["frequency"])
        rejection = -20 * np.log10(np.abs(data["vout"] / data["vin"]))
        axis.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
    axis.axvline(100e3, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz), 1 mA load")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "psrr.png", out)


def noise(folders, out):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        data = vectors(raw_files(folders[("noise", corner)], "noise.raw")[0])
        frequency = np.real(data["frequency"])
        density = np.real(data["onoise_spectrum"]) * 1e9
        axis.loglog(frequency, density, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz), 1 mA load")
    axis.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "noise.png", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        fail("--jobs must be at least 1")
    arguments.out.mkdir(parents=True, exist_ok=True)
    (ROOT / "doc" / "figures").mkdir(exist_ok=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = pool.map(lambda run: (run, simulate(arguments.out, *run)), RUNS)
        folders = dict(done)

    loop_gain(folders, arguments.out)
    wake(folders, arguments.out)
    power_down(folders, arguments.out)
    load_steps(folders, arguments.out)
    psrr(folders, arguments.out)
    noise(folders, arguments.out)


if __name__ == "__main__":
    main()
