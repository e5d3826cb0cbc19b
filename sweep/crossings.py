#!/usr/bin/env python3
# ============================================================================
# crossings.py: block benches at the crossings of the ranges
# ============================================================================
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "signoff" / "thrift_rail.toml"
CORE      = ROOT / "signoff" / "thrift_rail_core.toml"
SEQUENCER = ROOT / "build" / "thrift_rail_seq.vvp"
EXTRACTED = ROOT / "build" / "extracted"
OUT       = ROOT / "build" / "crossings"
DOCUMENT  = ROOT / "doc" / "crossings.md"
COMMAND   = "make crossings"
PARALLEL  = 4

# kit's names of the resistor and capacitor corners in the rescap files
RESCAP     = {"low": "low", "nom": "typical", "high": "high"}
KIT_MODELS = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
LOADS      = {"0": "no load", "2m": "2 mA"}


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: int
    vin: float
    rc: str


@dataclass
class Run:
    crossing: Crossing
    bench: str
    params: dict
    folder: Path
    figures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def title(self):
        load = self.params.get("iload")
        return self.bench if load is None else f"{self.bench}, {LOADS[load]}"


# ============================================================================
# Crossings and runs
# ============================================================================
CROSSINGS = [
    #        name                   process  temp   vin  rc
    Crossing("ss_cold_typical_rc",  "ss",    -40,  1.62, "nom"),
    Crossing("ff_hot_low_vin",      "ff",     85,  1.62, "nom"),
    Crossing("ss_hot",              "ss",     85,  1.62, "nom"),
    Crossing("ff_cold",             "ff",    -40,  1.98, "nom"),
    Crossing("ss_cold_low_rc",      "ss",    -40,  1.62, "low"),
    Crossing("ff_hot_high_rc",      "ff",     85,  1.98, "high"),
]

RUNS = [
    ("ea",    {}),
    ("bias",  {}),
    ("pgcmp", {}),
    ("slew",  {}),
    ("lockout", {}),
    ("refdet", {}),
    ("ilim",  {}),
    ("stb",   {"iload": "0"}),
    ("stb",   {"iload": "2m"}),
    ("wake",  {}),
]


def fail(message):
    sys.exit(f"crossings: {message}")


# ============================================================================
# Configuration and rows
# ============================================================================
def load_config(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        included = load_config(ROOT / config["include"])
        config["spec"] = included.get("spec", []) + config.get("spec", [])
    return config


def judged_rows(config):
    """Rows that hold at any corner: stretch, mismatch and named-corner rows are left out."""
    return [row for row in config.get("spec", [])
            if not row.get("stretch") and "samples" not in row and "corners" not in row]


def rows_of(run, rows):
    found = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench != run.bench:
            continue
        if any(run.params.get(name) not in values for name, values in row.get("at", {}).items()):
            continue
        found.append((row, figure))
    return found


def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}"
    elif "min" in row:
        text = f"at least {row['min']}"
    else:
        text = f"at most {row['max']}"
    return f"{text} {unit}".strip()


# ============================================================================
# Extraction of the drawn cells
# ============================================================================
def extract(core):
    cells = core["library"]["cells"]
    layouts = [ROOT / core["library"]["layout"].format(cell=cell) for cell in cells]
    missing = [str(path.relative_to(ROOT)) for path in layouts if not path.is_file()]
    if missing:
        fail(f"no layout {', '.join(missing)}: every drawn cell must be simulated as "
             "extracted, and make layout draws them")

    command = ["signoff", "extract", str(CORE.relative_to(ROOT)), *cells]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}\n"
             f"{result.stdout}{result.stderr}")

    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    for cell, path in netlists.items():
        if not path.is_file():
            fail(f"extraction left no {path.relative_to(ROOT)}")
    return netlists


# ============================================================================
# Deck of one run
# ============================================================================
def kit_lines(kit, crossing):
    process, rc = crossing.process, crossing.rc
    rescap = f"res_{RESCAP[rc]}__cap_{RESCAP[rc]}"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{rc}.spice",
             f"continuous/parameters_cap_{rc}.spice"]
    files += [f"continuous/models_{model}.spice" for model in KIT_MODELS]
    files += [f"corners/{process}.spice",
              f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice",
              f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (kit / name).is_file():
            fail(f"the kit has no {kit / name}")

    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1"
              for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {kit / name}" for name in files]
    return lines + [f".temp {crossing.temp}"]


def kit_init(kit):
    spinit = kit / "spinit"
    if not spinit.is_file():
        fail(f"the kit has no {spinit}")
    return [line for line in spinit.read_text().splitlines() if line.startswith("set ")]


def place_root(text):
    return text.replace("$ROOT", str(ROOT))


def cell_files(target, sources):
    """A leaf cell's netlist, or a parent netlist followed by every leaf cell."""
    if target.stem in sources:
        return [sources[target.stem]]
    return [target, *sources.values()]


def build_deck(run, deck, sources):
    values = {"vdd": f"{run.crossing.vin:g}", **run.params}
    cells_folder = ROOT / "cells"
    source = deck.read_text().splitlines()
    lines, included, replaced, kit = [source[0]], set(), set(), None

    for line in source[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        parameter = re.match(r"\.param\s+(\w+)\s*=\s*\S+\s*$", line, re.IGNORECASE)

        if keyword == ".lib":
            kit = Path(words[1]).parent
            lines += kit_lines(kit, run.crossing)
        elif parameter and parameter.group(1) in values:
            name = parameter.group(1)
            lines.append(f".param {name}={values[name]}")
            replaced.add(name)
        elif keyword == ".include":
            target = (deck.parent / place_root(words[1])).resolve()
            if target.parent == cells_folder:
                for cell in cell_files(target, sources):
                    if cell not in included:
                        lines.append(f".include {cell}")
                        included.add(cell)
            else:
                (run.folder / target.name).write_text(place_root(target.read_text()))
                lines.append(f".include {target.name}")
        else:
            lines.append(place_root(line))

    if kit is None:
        fail(f"{deck.relative_to(ROOT)} names no kit with a .lib line")
    unset = sorted(set(values) - replaced)
    if unset:
        fail(f"{deck.relative_to(ROOT)} has no .param line for {', '.join(unset)}")

    (run.folder / "run.sp").write_text("\n".join(lines) + "\n")
    (run.folder / ".spiceinit").write_text("\n".join(kit_init(kit)) + "\n")


# ============================================================================
# Simulation and figures
# ============================================================================
PRINTED  = re.compile(r"^(\w+) = (\S+)\s*$")
MEASURED = re.compile(r"^(\w+)\s+=\s+(\S+)")
MARGIN   = re.compile(r"^margin of (\w+)\b.*:\s*(\S+)\s+(\S+)\s*$")
ERROR    = re.compile(r"^\s*error\b", re.IGNORECASE)


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_figures(run, output, rows):
    measured = {}
    for line in output.splitlines():
        if ERROR.match(line) and not run.failure:
            run.failure = line.strip()
        printed, value, margin = PRINTED.match(line), MEASURED.match(line), MARGIN.match(line)
        if printed and number(printed.group(2)) is not None:
            run.figures[printed.group(1)] = number(printed.group(2))
        elif value and number(value.group(2)) is not None:
            measured[value.group(1)] = number(value.group(2))
        if margin:
            run.margins[margin.group(1)] = (number(margin.group(2)), number(margin.group(3)))

    # ngspice's own measure lines count only where a row names them
    for _, figure in rows:
        if figure not in run.figures and figure in measured:
            run.figures[figure] = measured[figure]

    lacking = [figure for _, figure in rows if figure not in run.figures]
    if not run.figures:
        lacking.append("figure")
    if run.bench == "ea" and not run.margins:
        lacking.append("operating-point table")
    if lacking and not run.failure:
        run.failure = f"no {', '.join(lacking)} in the output"


def simulate(run, post, rows):
    log = run.folder / "run.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        first = next((line.strip() for line in output.splitlines() if ERROR.match(line)), "")
        run.failure = f"ngspice exited with {result.returncode}" + (f": {first}" if first else "")

    if post and not run.failure:
        command = shlex.split(post.replace("$SIGNOFF_DIR", str(run.folder)))
        processed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (run.folder / "post.log").write_text(processed.stdout + processed.stderr)
        output += processed.stdout
        if processed.returncode != 0:
            last = (processed.stderr.strip().splitlines() or ["no message"])[-1]
            run.failure = f"{' '.join(command[:2])} exited with {processed.returncode}: {last}"

    read_figures(run, output, rows)
    return run


def commit():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    head = git("rev-parse", "--short=12", "HEAD") or "unknown"
    if git("status", "--porcelain", "--", "cells", "benches", "layout", "rtl", "meas"):
        head += " with uncommitted changes to the circuits"
    return head


# ============================================================================
# Document
# ============================================================================
def show(value):
    return "n/a" if value is None else f"{value:.5g}"


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]


def row_table(runs, rows, names, titles):
    index = {(run.crossing.name, run.title): run for run in runs}
    body = []
    for title in titles:
        sample = index[(names[0], title)]
        for row, figure in rows_of(sample, rows):
            cells = []
            for name in names:
                run = index[(name, title)]
                value = run.figures.get(figure)
                if run.failure or value is None:
                    cells.append("failed")
                else:
                    cells.append(f"{show(value)}, {'met' if verdict(row, value) else 'missed'}")
            load = LOADS.get(sample.params.get("iload"))
            body.append([row["name"] + (f", {load}" if load else ""),
                         f"{sample.bench}.{figure}", limit_text(row), *cells])
    return table(["row", "figure", "limit", *names], body)


def write_document(runs, rows, drawn, elapsed):
    names = [crossing.name for crossing in CROSSINGS]
    titles = list(dict.fromkeys(run.title for run in runs))
    index = {(run.crossing.name, run.title): run for run in runs}

    text = [
        "# Crossings of the operating ranges",
        "",
        f"Generated by `{COMMAND}` on the circuits of commit {commit()}. Edits here are "
        "lost when it runs again.",
        "",
        "The sign-off runs every bench at the three corners tt, ss_cold and ff_hot. The "
        "shortest bench of each block is also run once, outside CI, at the further crossings "
        "of process, temperature, VIN and resistor and capacitor corner that the ranges of the "
        "specification allow. Each run is the bench's own deck in plain ngspice with the "
        "crossing's models, temperature and VIN. The drawn cells "
        f"({', '.join(drawn)}) are simulated as extracted and the other cells from their "
        f"schematics. The {len(runs)} runs took {elapsed / 60:.0f} min, {PARALLEL} at a time.",
        "",
        "## 1. Crossings",
        "",
        "The crossings are listed in the table below.",
        "",
    ]
    text += table(["crossing", "process", "temperature", "VIN", "R and C"],
                  [[crossing.name, crossing.process, f"{crossing.temp} C",
                    f"{crossing.vin:.2f} V", RESCAP[crossing.rc]] for crossing in CROSSINGS])

    # ---- rows of the specification
    text += ["", "## 2. Rows of the specification", "",
             "Every row that holds at any corner is judged at each crossing as shown in the "
             "table below. Stretch rows, mismatch rows and rows set at a named corner are not "
             "judged here.", ""]
    text += row_table(runs, rows, names, titles)

    # ---- figures of every bench
    text += ["", "## 3. Figures", ""]
    for position, title in enumerate(titles, start=1):
        figures = list(dict.fromkeys(figure for name in names
                                     for figure in index[(name, title)].figures))
        text += [f"### 3.{position}. {title}", "",
                 f"The figures of the {title} run are given in the table below.", ""]
        text += table(["figure", *names],
                      [[figure, *(show(index[(name, title)].figures.get(figure))
                                  for name in names)] for figure in figures])
        text.append("")

    # ---- amplifier operating points
    devices = list(dict.fromkeys(device for run in runs for device in run.margins))
    text += ["## 4. Amplifier operating points", "",
             "The margin of Vds over Vdsat of each device in the amplifier's signal path is "
             "given in the table below, in mV at no load and then at 2 mA.", ""]
    text += table(["device", *names],
                  [[device, *(" / ".join(show(value) for value in
                                         index[(name, "ea")].margins.get(device, (None, None)))
                              for name in names)] for device in devices])

    # ---- failures
    failed = [run for run in runs if run.failure]
    text += ["", "## 5. Failed runs", ""]
    if failed:
        text += ["The runs that failed are listed with their reasons in the table below. "
                 "Their logs are kept in build/crossings/.", ""]
        text += table(["crossing", "run", "reason"],
                      [[run.crossing.name, run.title, run.failure.replace("|", "/")]
                       for run in failed])
    else:
        text.append("No run failed.")

    DOCUMENT.write_text("\n".join(text) + "\n")


# ============================================================================
# Main
# ============================================================================
def main():
    config = load_config(CONFIG)
    rows = judged_rows(config)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    for bench, _ in RUNS:
        if bench not in benches:
            fail(f"{CONFIG.relative_to(ROOT)} has no bench {bench}")
    if not SEQUENCER.is_file():
        fail(f"{SEQUENCER.relative_to(ROOT)} is missing, and make sequencer builds it")

    # ---- cells
    netlists = extract(load_config(CORE))
    library = config["library"]
    sources = {cell: netlists.get(cell, ROOT / library["schematic"].format(cell=cell))
               for cell in library["cells"]}

    # ---- run folders
    if OUT.exists():
        shutil.rmtree(OUT)
    runs = []
    for crossing in CROSSINGS:
        for bench, params in RUNS:
            folder = OUT / crossing.name / "_".join([bench, *params.values()])
            folder.mkdir(parents=True)
            run = Run(crossing, bench, params, folder)
            build_deck(run, ROOT / benches[bench]["deck"], sources)
            runs.append(run)

    # ---- simulation
    # The slowest benches are queued first so that no long run starts last.
    order = {bench: position for position, (bench, _) in enumerate(reversed(RUNS))}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(simulate, run, benches[run.bench].get("post"), rows_of(run, rows))
                for run in sorted(runs, key=lambda run: order[run.bench])]
        for job in as_completed(jobs):
            run = job.result()
            print(f"{run.crossing.name:20s} {run.title:14s} {run.failure or 'done'}", flush=True)
    elapsed = time.monotonic() - start

    write_document(runs, rows, list(netlists), elapsed)

    # ---- verdict
    failed = sum(1 for run in runs if run.failure)
    missed = sum(1 for run in runs if not run.failure
                 for row, figure in rows_of(run, rows) if not verdict(row, run.figures[figure]))
    print(f"wrote {DOCUMENT.relative_to(ROOT)}: {len(runs)} runs, {failed} failed, "
          f"{missed} rows missed, {elapsed:.0f} s")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
