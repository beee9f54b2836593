#!/usr/bin/env python3
"""Datasheet of the hinread macro: doc/datasheet.rst and its plots, from the runs in build/runs."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib
import unittest.mock

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402
import gen_benches  # noqa: E402
import measure  # noqa: E402
import snm  # noqa: E402

RUNS = ROOT / "build" / "runs"
DOC = ROOT / "doc"
DECKS = ROOT / "build" / "datasheet"
CONFIG = "signoff/hinread.toml"
DATASHEET_CONFIG = "datasheet/hinread_datasheet.toml"
LIMITS = ROOT / "signoff" / "hinread.limits.toml"
SCREEN = ROOT / "rtl" / "hinread_screen.sv"
SCRIPT = "tools/datasheet.py"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-20, 25, 85)
CODES = tuple(range(8))
SNM_SAMPLES = 30
OFFSET_SAMPLES = 40

# Clock rates of the power plot; 20 MHz is the power bench itself
POWER_RATES = (5, 10, 20, 40)
POWER_TITLE = "hinread power at 20 MHz, alternating read and write"

MODEL_RUN = "mod_model1"
REFERENCE_RUN = "ds_reference"
# Fastest clock of the screen, which sets the shortest time its SETTLE_CYCLES can span
SCREEN_CLOCK_MHZ = 50


class DatasheetError(RuntimeError):
    pass


def supply_tag(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def temperature_tag(temperature):
    return f"m{-temperature}c" if temperature < 0 else f"{temperature}c"


# Runs

@dataclasses.dataclass(frozen=True)
class Job:
    name: str
    command: tuple


def sim(config, bench, name, corner="tt", at=(), cores=1, samples=True):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(cores)]
    if not samples:
        command += ["--samples", "0"]
    for setting in at:
        command += ["--at", setting]
    return tuple(command + ["--out", f"build/runs/{name}"])


def power_run(rate):
    return "fifth_power_tt" if rate == 20 else f"ds_power_{rate}mhz"


def timing_run(vdd, temperature):
    return f"ds_timing_{supply_tag(vdd)}_{temperature_tag(temperature)}"


def window_run(vdd):
    return f"ds_window_{supply_tag(vdd)}"


def ladder_run(vdd):
    return f"ds_ladder_{supply_tag(vdd)}"


def jobs():
    """Every run that the datasheet reads, longest first, with the command that makes it."""
    found = []
    found += [Job(f"fifth_macro_{corner}", sim(CONFIG, "macro", f"fifth_macro_{corner}", corner)) for corner in CORNERS]
    found += [Job(power_run(rate), sim(DATASHEET_CONFIG, f"power_{rate}mhz", power_run(rate)))
              for rate in POWER_RATES if rate != 20]
    found.append(Job("fifth_power_tt", sim(CONFIG, "power", "fifth_power_tt")))
    found.append(Job("ds_leakage", sim(CONFIG, "leakage", "ds_leakage", ",".join(CORNERS))))
    found.append(Job("fifth_settle", sim(DATASHEET_CONFIG, "settle", "fifth_settle", "tt,ss")))
    found.append(Job("off_leakage_split_ff", sim(DATASHEET_CONFIG, "leakage_split", "off_leakage_split_ff", "ff")))
    found += [Job(timing_run(vdd, temperature),
                  sim(DATASHEET_CONFIG, "timing", timing_run(vdd, temperature), at=(f"vdd={vdd:.2f}", f"temp={temperature}"),
                      samples=False))
              for temperature in TEMPERATURES for vdd in SUPPLIES]
    found.append(Job("ds_offset_tt", sim(CONFIG, "offset", "ds_offset_tt", cores=2)))
    found.append(Job("ds_snm_corners", sim(CONFIG, "snm", "ds_snm_corners", ",".join(CORNERS))))
    found += [Job(ladder_run(vdd), sim(DATASHEET_CONFIG, "ladder", ladder_run(vdd), at=(f"vdd={vdd:.2f}",), samples=False))
              for vdd in SUPPLIES]
    found += [Job(window_run(vdd), sim(CONFIG, "window", window_run(vdd), at=(f"vdd={vdd:.2f}",), samples=False))
              for vdd in SUPPLIES]
    found.append(Job(MODEL_RUN, sim(CONFIG, "model", MODEL_RUN)))
    found.append(Job(REFERENCE_RUN, sim(CONFIG, "reference", REFERENCE_RUN, ",".join(CORNERS), samples=False)))
    return found


def present(name):
    return (RUNS / name / "spec").is_dir()


def missing_runs(leave_out=()):
    return [job for job in jobs() if not present(job.name) and not any(job.name.startswith(part) for part in leave_out)]


def make_runs(parallel):
    todo = missing_runs()
    if not todo:
        print("every run exists")
        return 0

    def run(job):
        print(f"{job.name}: {' '.join(job.command)}", flush=True)
        with open(RUNS / f"{job.name}.log", "w") as log:
            result = subprocess.run(job.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        print(f"{job.name}: exit {result.returncode}", flush=True)
        return job, result.returncode

    RUNS.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        failed = [job.name for job, code in pool.map(run, todo) if code != 0]
    if failed:
        print(f"runs that failed (see build/runs/NAME.log): {', '.join(failed)}")
        return 1
    return 0


# Power decks at other clock rates, typed out by the power bench's own generator

def power_deck(rate):
    schedule, fill = gen_benches.power_schedule()
    period = 1e-6 / rate
    # Only the measured cycles change rate; the fill keeps the 20 ns cycle of the power bench
    variant = dataclasses.replace(schedule, period=period)
    with unittest.mock.patch.object(gen_benches, "power_schedule", lambda: (variant, fill)):
        text = gen_benches.power_deck()
    title, _, rest = text.partition("\n")
    if title != POWER_TITLE:
        raise DatasheetError(f"the power bench's title is now '{title}'; the variant decks expect '{POWER_TITLE}'")
    return f"hinread power at {rate} MHz, alternating read and write\n* Typed out by {SCRIPT} decks.\n" + rest


def write_decks():
    DECKS.mkdir(parents=True, exist_ok=True)
    for rate in POWER_RATES:
        if rate != 20:
            (DECKS / f"power_{rate}mhz.sp").write_text(power_deck(rate))


# Run folders

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Lines 'name = value' of a log, by name, in the order printed.

    A value that is not a number (nan, a garbled print) is kept as its text, so that asking for that
    figure fails rather than skipping it.
    """
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = float(text) if re.fullmatch(NUMBER, text) else text
        figures.setdefault(name, []).append(value)
    return figures


def shown(path):
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_folders(run, bench):
    folder = RUNS / run / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"run {run} has no results of the {bench} bench ({shown(folder)})")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def point_folder(run, bench, corner="tt"):
    """The one folder of a corner, with or without --at settings in its name."""
    found = [path for path in corner_folders(run, bench) if path.name == corner or path.name.startswith(corner + "_")
             and "_sample_" not in path.name]
    if len(found) != 1:
        raise DatasheetError(f"run {run}: expected one {bench} result at {corner}, found {len(found)}")
    return found[0]


def sample_folders(run, bench, corner, count):
    found = [path for path in corner_folders(run, bench) if re.fullmatch(rf"{corner}_sample_\d+", path.name)]
    if len(found) != count:
        raise DatasheetError(f"run {run}: expected {count} samples of {bench} at {corner}, found {len(found)}")
    return found


def folder_figures(folder):
    figures = {}
    # command benches print their figures to command.log
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).exists():
            for name, values in read_figures(folder / log).items():
                figures.setdefault(name, []).extend(values)
    return figures


def values(folder, name, run):
    found = folder_figures(folder).get(name)
    where = f"run {run} ({folder.name})"
    if not found:
        raise DatasheetError(f"{where} printed no {name}; see its run.log and post.log")
    bad = [value for value in found if isinstance(value, str)]
    if bad:
        raise DatasheetError(f"{where} printed {name} = {bad[0]}, not a number")
    return found


def figure(folder, name, run, pick=None):
    found = values(folder, name, run)
    if pick is None:
        if len(found) != 1:
            raise DatasheetError(f"run {run} printed {len(found)} values of {name}, expected one")
        return found[0]
    return pick(found)


def view(folder):
    """extracted when the run simulated the drawn column's extracted netlist, else schematic."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise DatasheetError(f"{shown(cells)} is missing, so the view of that run is unknown")
    text = cells.read_text(errors="replace")
    return "extracted" if re.search(r"^\* hinread_column, extracted", text, re.M) else "schematic"


# Specification

def spec_rows():
    rows = {}
    for path in (LIMITS, ROOT / CONFIG):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def corner_supply(name):
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return corners[name]["vdd"]


def limit_text(row):
    def amount(value):
        unit = row.get("unit", "")
        return f"{value:g} {unit[:-1] if value == 1 and unit.endswith('s') else unit}"

    parts = []
    if "min" in row:
        parts.append(f"at least {amount(row['min'])}")
    if row.get("max") == 0:
        parts.append(amount(0))
    elif "max" in row:
        parts.append(f"at most {amount(row['max'])}")
    text = ", ".join(parts).strip() or "reported"
    corners = row.get("corners")
    if corners and len(corners) == 1:
        text += f" at {corners[0]}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


# Window bench: window.csv and the windows it printed

# Transistor rows are one read each, with the stored bit. Model rows are one per code and bit, with
# the pattern given as either.
WINDOW_HEADER = ["column", "source", "code", "pattern", "bit", "margin_mv", "pass"]
WINDOW_COLUMNS = ("plain", "stressed")
WINDOW_SOURCES = ("transistor", "model")
WINDOW_PATTERNS = ("checkerboard", "inverse")
TRUTH = {"1": True, "0": False, "true": True, "false": False}
WINDOW_LINE = re.compile(r"^(\w+): transistor window lo (\d) hi (-?\d) none ([01]) gap ([01]); "
                         r"model window lo (\d) hi (-?\d) none ([01]) gap ([01])$")


@dataclasses.dataclass(frozen=True)
class WindowRow:
    column: str
    source: str
    code: int
    pattern: str
    bit: int
    margin_mv: float
    passed: bool


def read_window(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    header = [cell.strip() for cell in lines[0]] if lines else []
    if header != WINDOW_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(WINDOW_HEADER)}")
    rows = []
    for number, cells in enumerate(lines[1:], start=2):
        if not any(cell.strip() for cell in cells):
            continue
        cells = [cell.strip() for cell in cells]
        try:
            if len(cells) != len(header):
                raise ValueError(f"{len(cells)} fields")
            field = dict(zip(header, cells))
            column, source, pattern = field["column"], field["source"], field["pattern"]
            if column not in WINDOW_COLUMNS or source not in WINDOW_SOURCES:
                raise ValueError("unknown column or source")
            if pattern not in (WINDOW_PATTERNS if source == "transistor" else ("either",)):
                raise ValueError(f"pattern {pattern} in a {source} row")
            code = int(field["code"])
            if code not in CODES:
                raise ValueError(f"code {code}")
            bit = int(field["bit"])
            if bit not in (0, 1):
                raise ValueError(f"bit {bit}")
            margin = float(field["margin_mv"])
            if not math.isfinite(margin):
                raise ValueError(f"margin {margin}")
            if field["pass"].lower() not in TRUTH:
                raise ValueError(f"pass {field['pass']}")
        except ValueError as error:
            raise DatasheetError(f"{path}, line {number}: cannot read '{','.join(cells)}' ({error})") from None
        rows.append(WindowRow(column, source, code, pattern, bit, margin, TRUTH[field["pass"].lower()]))
    return rows


def window_passes(rows, column, source):
    """{code: True} where every read of that column and source at that code passed, or {} without rows.

    A transistor code needs reads of both patterns and of both stored bits. The model gives exactly one
    row for each code and bit.
    """
    chosen = [row for row in rows if row.column == column and row.source == source]
    if not chosen:
        return {}
    reads = {}
    for row in chosen:
        reads.setdefault(row.code, []).append(row)
    absent = []
    for code in CODES:
        found = reads.get(code, [])
        if source == "transistor":
            absent += [f"code {code} {pattern}" for pattern in WINDOW_PATTERNS
                       if not any(row.pattern == pattern for row in found)]
        for bit in (0, 1):
            count = sum(row.bit == bit for row in found)
            if source == "model" and count > 1:
                raise DatasheetError(f"window: {count} model rows of the {column} column at code {code}, bit {bit}")
            if not count:
                absent.append(f"code {code} bit {bit}")
    if absent:
        raise DatasheetError(f"window: the {source} rows of the {column} column have no read of {', '.join(absent)}")
    return {code: all(row.passed for row in reads[code]) for code in CODES}


def window_span(passes):
    """lo, hi, none, gap of a pass map, as the screen reports them; lo 8 and hi -1 when no code passed."""
    passing = [code for code in CODES if passes[code]]
    if not passing:
        return 8, -1, True, False
    return min(passing), max(passing), False, len(passing) != max(passing) - min(passing) + 1


def window_text(passes):
    passing = [code for code in CODES if passes[code]]
    if not passing:
        return "none"
    low, high, _, gap = window_span(passes)
    if gap:
        return "codes " + ", ".join(str(code) for code in passing[:-1]) + f" and {passing[-1]}"
    return str(low) if low == high else f"{low} to {high}"


def read_window_summary(path):
    """{column: (transistor span, model span, error_steps)} from the lines the window bench printed."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    found, waiting = {}, None
    for line in path.read_text(errors="replace").splitlines():
        match = WINDOW_LINE.match(line.strip())
        if match:
            numbers = [int(value) for value in match.groups()[1:]]
            spans = [(low, high, bool(none), bool(gap)) for low, high, none, gap in (numbers[:4], numbers[4:])]
            waiting = (match.group(1), *spans)
            continue
        figures = FIGURE_LINE.match(line)
        if figures and figures.group(1) == "error_steps":
            if waiting is None:
                raise DatasheetError(f"{path}: error_steps without a window line before it")
            column, transistor, model = waiting
            if column in found:
                raise DatasheetError(f"{path}: two windows of the {column} column")
            if not re.fullmatch(r"\d+", figures.group(2)):
                raise DatasheetError(f"{path}: error_steps = {figures.group(2)} is not a whole number")
            found[column] = (transistor, model, int(figures.group(2)))
            waiting = None
    absent = [column for column in WINDOW_COLUMNS if column not in found]
    if absent:
        raise DatasheetError(f"{path}: no window and error_steps of the {' and '.join(absent)} column")
    return found


def window_results(run):
    """Pass maps {column: {source: {code: passed}}}, the printed summary and the tt folder of a window run.

    The windows in window.csv must be the ones the bench printed.
    """
    folder = point_folder(run, "window", "tt")
    rows = read_window(folder / "window.csv")
    summary = read_window_summary(folder / "command.log")
    passes = {}
    for column in WINDOW_COLUMNS:
        for index, source in enumerate(WINDOW_SOURCES):
            found = window_passes(rows, column, source)
            if not found:
                raise DatasheetError(f"run {run}: window.csv has no {source} rows of the {column} column")
            if window_span(found) != summary[column][index]:
                raise DatasheetError(f"run {run}: the {source} window of the {column} column in window.csv is "
                                     f"{window_span(found)}, but the bench printed {summary[column][index]}")
            passes.setdefault(column, {})[source] = found
    return passes, summary, folder


def stress_device(folder):
    """The bench's leakage path on the stressed column's RBL, as its deck instantiates it."""
    for deck in sorted(folder.glob("window_stressed_*.sp")):
        match = re.search(r"^xstress\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=(\S+)", deck.read_text(), re.M)
        if match:
            return match.group(1), float(match.group(2))
    raise DatasheetError(f"{shown(folder)}: no deck of the stressed column with its xstress line")


# Sequencer ports, from the RTL

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[\s*(\d+)\s*:\s*0\s*\])?\s*(\w+)\s*,?\s*$")
PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")

SCREEN_PORTS = {
    "clk": "clock of the screen; the commands to the macro leave on its falling edge",
    "rst_n": "asynchronous reset, active low",
    "start": "starts a screen when high in idle",
    "code": "REF code of normal operation, passed to the macro outside a screen and put back after one",
    "busy": "high from the start of a screen until the code is put back",
    "done": "high after a screen, until the next start",
    "m_en": "to the macro's EN",
    "m_we": "to the macro's WE",
    "m_a": "to the macro's A",
    "m_d": "to the macro's D",
    "m_ref": "to the macro's REF",
    "m_q": "from the macro's Q",
    "col": "column whose result lo, hi, none and gap show",
    "lo": "lowest passing code of the selected column",
    "hi": "highest passing code of the selected column",
    "none": "no code passed",
    "gap": "a failing code lies between lo and hi",
}


def read_screen(path=SCREEN):
    """(parameters, ports) of the screen: {name: default}, [(direction, width, name)]."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    header = re.search(r"module\s+hinread_screen\b(.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path}: no module hinread_screen")
    parameters = {name: int(value) for name, value in PARAMETER.findall(header.group(1))}
    ports = []
    body = header.group(1).split(") (", 1)[-1]
    for line in body.splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        match = PORT.match(line)
        if not match:
            raise DatasheetError(f"{path}: cannot read the port line '{line.strip()}'")
        direction, _, high, name = match.groups()
        ports.append((direction, int(high) + 1 if high else 1, name))
    names = [name for _, _, name in ports]
    if set(names) != set(SCREEN_PORTS):
        raise DatasheetError(f"{path}: ports {sorted(set(names) ^ set(SCREEN_PORTS))} are new or gone; "
                             f"update SCREEN_PORTS in {SCRIPT}")
    if "SETTLE_CYCLES" not in parameters:
        raise DatasheetError(f"{path}: no parameter SETTLE_CYCLES")
    return parameters, ports


# Document helpers

def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def spoken(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" and {items[-1]}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def image(name, caption):
    return [f".. figure:: {name}", "   :width: 100%", "", f"   {caption}", ""]


# Sections

def electrical(rows):
    """Rows of the electrical table and the names of the runs behind them."""
    macro = {corner: point_folder(f"fifth_macro_{corner}", "macro", corner) for corner in CORNERS}
    leakage = {corner: point_folder("ds_leakage", "leakage", corner) for corner in CORNERS}

    def macro_row(label, spec, name, pick, digits):
        cells = [f"{figure(macro[c], name, f'fifth_macro_{c}', pick):.{digits}f}" for c in CORNERS]
        views = sorted({view(macro[c]) for c in CORNERS})
        runs = ", ".join(f"fifth_macro_{c}" for c in CORNERS)
        return [label, limit_text(rows[spec]), *cells, " and ".join(views), runs]

    table = [
        macro_row("Read access (ns)", "read_access", "access_ns", None, 2),
        macro_row("Sense margin (mV)", "sense_margin", "margin_mv", min, 1),
        macro_row("Write time (ns)", "write_time", "write_ns", None, 3),
        macro_row("Read errors, checkerboard and inverse (bits)", "function", "errors", None, 0),
        macro_row("VREF droop at LAT (mV)", "vref_droop", "vref_droop_mv", None, 2),
        macro_row("Equaliser residual (mV)", "equaliser_residual", "eq_diff_mv", None, 1),
    ]

    power = point_folder("fifth_power_tt", "power", "tt")
    table.append(["Power, 20 MHz, alternating read and write (uW)", limit_text(rows["power"]),
                  f"{figure(power, 'power_uw', 'fifth_power_tt'):.1f}", *["not run"] * 4, view(power), "fifth_power_tt"])

    offsets = [figure(folder, "offset_mv", "ds_offset_tt")
               for folder in sample_folders("ds_offset_tt", "offset", "tt", OFFSET_SAMPLES)]
    sigma = statistics.stdev(offsets)
    table.append([f"Offset sigma, {OFFSET_SAMPLES} samples (mV)", limit_text(rows["offset_sigma"]), f"{sigma:.2f}",
                  *["not run"] * 4, view(sample_folders("ds_offset_tt", "offset", "tt", OFFSET_SAMPLES)[0]),
                  "ds_offset_tt"])

    snm_cells, snm_views = [], set()
    for corner in CORNERS:
        folders = sample_folders("ds_snm_corners", "snm", corner, SNM_SAMPLES)
        snm_cells.append(f"{min(figure(folder, 'hold_snm_mv', 'ds_snm_corners') for folder in folders):.0f}")
        snm_views.add(view(folders[0]))
    table.append([f"Hold SNM, least of {SNM_SAMPLES} samples (mV)", limit_text(rows["hold_snm"]), *snm_cells,
                  " and ".join(sorted(snm_views)), "ds_snm_corners"])

    table.append(["Standby current, SLEEP high (uA)", limit_text(rows["standby_leakage"]),
                  *[f"{figure(leakage[c], 'standby_ua', 'ds_leakage'):.2f}" for c in CORNERS],
                  " and ".join(sorted({view(leakage[c]) for c in CORNERS})), "ds_leakage"])
    return table, offsets, sigma


def model_section(rows, leave_out_window):
    folder = point_folder(MODEL_RUN, "model", "tt")
    if not (folder / "model.params").exists():
        raise DatasheetError(f"run {MODEL_RUN} has no model.params in {shown(folder)}")
    transistor_view = view(folder)
    table = [
        ["Read access on the model, CLK to Q (ns)", "not specified",
         f"{figure(folder, 'access_model_ns', MODEL_RUN):.3f}", "model", MODEL_RUN],
        ["Read access on transistors, same read (ns)", "not specified",
         f"{figure(folder, 'access_transistor_ns', MODEL_RUN):.3f}", transistor_view, MODEL_RUN],
        ["Model error in read access (%)", limit_text(rows["model_agreement"]),
         f"{figure(folder, 'error_pct', MODEL_RUN):.1f}", f"model against {transistor_view}", MODEL_RUN],
    ]
    run = window_run(corner_supply("tt"))
    if leave_out_window:
        table += [[f"Window of the {column} column (codes)", limit_text(rows["window_match"]),
                   "left out of this build", "not read", run] for column in WINDOW_COLUMNS]
    else:
        passes, summary, window_folder = window_results(run)
        window_view = view(window_folder)
        for column in WINDOW_COLUMNS:
            table += [
                [f"Window of the {column} column, transistors (codes)", "not specified",
                 window_text(passes[column]["transistor"]), window_view, run],
                [f"Window of the {column} column, model (codes)", "not specified",
                 window_text(passes[column]["model"]), "model", run],
                [f"Window difference, {column} column (codes)", limit_text(rows["window_match"]),
                 str(summary[column][2]), f"model against {window_view}", run],
            ]
    text = [
        "The real-number model is checked against the transistors at tt. The model bench characterises",
        "the blocks, then reads the checkerboard in words 0 and 1 with the model in Icarus and with the",
        "transistors in the same fixture. The window bench sweeps one column over the eight codes on",
        "transistors and runs the screen on the model characterised from the same column, once for the",
        "plain column and once with a bench resistor on RBL (see Shmoo of the reference code). The window",
        "difference is the larger of the differences in lo and in hi. The view model means the model with",
        f"its figures characterised in the same run, on the {transistor_view} column.",
        "",
    ]
    text += list_table("Model against transistors at tt", ["Figure", "Limit", "Value", "View", "Run"], table,
                       (34, 20, 14, 20, 12))
    return text


def ladder_table():
    table, currents = [], []
    by_supply = {}
    for vdd in SUPPLIES:
        folder = point_folder(ladder_run(vdd), "ladder", "tt")
        by_supply[vdd] = [figure(folder, f"vref_code{code}_mv", ladder_run(vdd)) for code in CODES]
        currents.append(figure(folder, "ladder_ua", ladder_run(vdd)))
    for code in CODES:
        row = [str(code), str(code + 1)]
        for vdd in SUPPLIES:
            row.append(f"{by_supply[vdd][code]:.1f}")
        table.append(row)
    return table, currents


def settle_figures():
    found = {}
    for corner in ("tt", "ss"):
        folder = point_folder("fifth_settle", "settle", corner)
        found[corner] = {name: values(folder, f"vref_error_{name}_mv", "fifth_settle") for name in ("code0", "code7", "wake")}
        found[corner]["errors"] = figure(folder, "errors", "fifth_settle")
    return found


def split_figures():
    folder = point_folder("off_leakage_split_ff", "leakage_split", "ff")
    names = ("array", "decoder", "control", "sense", "write", "output", "reference")
    return {name: figure(folder, f"{name}_ua", "off_leakage_split_ff") for name in names + ("standby",)}, view(folder)


def timing_plot(path):
    """Plot of the last write and the first read of the macro bench at tt; the access it shows."""
    run = "fifth_macro_tt"
    folder = point_folder(run, "macro", "tt")
    signals = measure.read_raw(folder / "macro.raw")
    schedule = gen_benches.macro_schedule()
    write = next(index for index in range(len(schedule.cycles) - 1)
                 if schedule.cycles[index].kind == "write" and schedule.cycles[index + 1].kind == "read")
    read = write + 1
    origin = schedule.clock_rise(write)
    period = schedule.period * 1e9
    start, stop = -0.6 * period, 1.6 * period
    time = measure.vector(signals, "time")
    shown = (time - origin) * 1e9
    window = (shown >= start) & (shown <= stop)
    vdd = float(measure.vector(signals, "vdd")[0])

    def analog(node):
        return shown[window], measure.vector(signals, node)[window] / vdd

    # EN, WE, A and D are not saved by the bench, so they are drawn from the schedule it applied
    levels = gen_benches.pin_levels(schedule)
    changed = -period / 2
    written, wanted = schedule.cycles[write], schedule.cycles[read]

    def pin(name):
        before, during, after = levels[write - 1][name], levels[write][name], levels[read][name]
        times = [start, changed, changed + 0.1, changed + period, changed + period + 0.1, stop]
        return times, numpy.array([before, before, during, during, after, after], dtype=float)

    lanes = [("CLK", *analog("clk"))]
    for name in ("EN", "WE"):
        lanes.append((name, *pin(name)))
    bus_changes = [changed, changed + period]
    earlier = schedule.cycles[write - 1]
    lanes.append(("A[3:0]", bus_changes, [f"{earlier.address}", f"{written.address}", f"{wanted.address}"]))
    lanes.append(("D[15:0]", bus_changes, [f"{earlier.data:04X}", f"{written.data:04X}", "ignored"]))
    lanes.append((f"WWL{written.address}", *analog(f"xmacro.wwl{written.address}")))
    lanes.append((f"RWL{wanted.address}", *analog(f"xmacro.rwl{wanted.address}")))
    lanes.append(("LAT", *analog("xmacro.lat")))
    lanes.append(("Q0", *analog("q0")))
    lanes.append(("Q1", *analog("q1")))

    edge = measure.crossing(time, measure.vector(signals, "clk"), vdd / 2, schedule.clock_rise(read) - 2e-9,
                            schedule.clock_rise(read) + 2e-9, True)
    reached = []
    for bit in range(gen_benches.BITS):
        expected = (wanted.data >> bit) & 1
        output = measure.vector(signals, f"q{bit}")
        if (measure.sample(time, output, edge) > vdd / 2) != bool(expected):
            moment = measure.crossing(time, output, (0.9 if expected else 0.1) * vdd, edge,
                                      schedule.clock_rise(read) + schedule.period, bool(expected))
            if moment is None:
                raise DatasheetError(f"run {run}: Q{bit} never settled in the read of word {wanted.address}")
            reached.append(moment)
    if not reached:
        raise DatasheetError(f"run {run}: no output changed in the read of word {wanted.address}")
    access = (max(reached) - edge) * 1e9
    marks = [(0.0, "CLK, write"), ((edge - origin) * 1e9, "CLK, read"), ((max(reached) - origin) * 1e9, f"Q valid, {access:.2f} ns")]
    datasheet_plots.timing_diagram(lanes, marks, (start, stop), path)
    return written, wanted, access, view(folder)


# The document

def build(leave_out_window=False):
    missing = missing_runs(leave_out=("ds_window",) if leave_out_window else ())
    if missing:
        lines = ["these runs are missing from build/runs, so the datasheet is not written:"]
        for job in missing:
            lines.append(f"  {job.name}: {' '.join(job.command)}")
        raise DatasheetError("\n".join(lines))

    rows = spec_rows()
    parameters, ports = read_screen()
    settle_cycles = parameters["SETTLE_CYCLES"]
    text = [f".. Generated by {SCRIPT} from the runs in build/runs; do not edit by hand.", ""]
    text += heading("hinread datasheet", "=")

    # Remove with the rewrite of this text for the hvt devices and the retention mode
    text += [
        ".. note::",
        "",
        "   This datasheet describes the design before the hvt devices and the retention mode went in.",
        "   RET must be held low outside retention. The present figures are in the Results table of the",
        "   README and in the Retention and Standby current notes.",
        "",
    ]

    text += [
        "hinread is a 16-word by 16-bit static memory for SKY130 (sky130A, 1.8 V devices), made for the",
        "always-on data buffer of a wearable ECG patch. Each bit is an 8T cell whose own two-transistor read",
        "port drives a single-ended read bitline (RBL), so a read never disturbs the stored bit. Every column",
        "compares its RBL with one reference voltage VREF, taken from a resistor ladder whose tap is chosen",
        "by the REF pins, in a sense amplifier that is powered only during the sense window. The same REF",
        "code screens the read margin of every column in production test. The macro runs from one supply",
        "of 1.62 to 1.98 V between -20 and 85 C.",
        "",
    ]
    text += heading("Pins", "-")
    pin_rows = [
        ["CLK", "in", "1", "clock; EN, WE, A and D are captured on its rising edge"],
        ["EN", "in", "1", "access enable; with EN low a clock edge does nothing and Q holds"],
        ["WE", "in", "1", "high for a write, low for a read"],
        ["A[3:0]", "in", "4", "word address"],
        ["D[15:0]", "in", "16", "write data"],
        ["Q[15:0]", "out", "16", "read data, held from one read to the next"],
        ["REF[2:0]", "in", "3", "reference code, not registered; code 3 in normal operation"],
        ["SLEEP", "in", "1", "high turns off the ladder, the bias and the sense amplifiers' tails and holds the "
                             "clock; data are kept"],
        ["RET", "in", "1", "high holds the data on the lowered array supply VDDA and blocks every access; implies SLEEP"],
        ["VDD", "supply", "1", "1.62 to 1.98 V"],
        ["VSS", "ground", "1", "ground"],
    ]
    text += list_table("Pins", ["Pin", "Direction", "Width", "Function"], pin_rows, (12, 12, 8, 68))

    text += heading("Read and write", "-")
    timing_png = DOC / "datasheet_timing.png"
    written, wanted, access, timing_view = timing_plot(timing_png)
    macro_tt = point_folder("fifth_macro_tt", "macro", "tt")
    half = gen_benches.macro_schedule().period / 2 * 1e9
    text += [
        "The inputs are captured on the rising edge of CLK. In a write (WE high) the write drivers pull",
        "one write bitline of each column low before the addressed write wordline (WWL) rises, and WWL",
        "falls before the drivers let go. In a read (WE low) the addressed read wordline (RWL) rises,",
        "the sense amplifiers decide when LAT rises, and Q changes to the word read and keeps it until the",
        "next read. A write leaves Q as it was.",
        "",
        f"The figure shows the write of word {written.address} ({written.data:04X}) and the read of word",
        f"{wanted.address} ({wanted.data:04X}) that follows it at tt. The bench changes the inputs on the",
        f"falling edge of CLK, so they are set up {half:.0f} ns before each rising edge and held {half:.0f} ns after it,",
        f"and every Q is loaded with {gen_benches.Q_LOAD.replace('f', ' fF')}. Shorter setup and hold times were not simulated.",
        "Read access is taken from the 50 % point of CLK to the last output that changes, within 10 % of",
        "its final level.",
        "",
        "Each access starts a one-shot in the control block that stays reset until its falling edge has",
        "run down the delay line again, about 10 ns after CLK at tt, and a clock edge inside that time is",
        "lost. This sets the shortest cycle, which has not been measured. Every read and write above was",
        f"simulated with a {2 * half:.0f} ns cycle, and the power plot below runs down to a "
        f"{1e3 / max(POWER_RATES):.0f} ns cycle without",
        "checking the data.",
        "",
    ]
    text += image(timing_png.name,
                  f"Write and read at tt, {timing_view} column (macro bench, run fifth_macro_tt), drawn by {SCRIPT}. "
                  f"EN, WE, A and D are drawn from the bench's schedule, the rest from the run's waveforms "
                  f"(Q0 was already high before this read). "
                  f"This read's access is {access:.2f} ns; the run's slowest read took "
                  f"{figure(macro_tt, 'access_ns', 'fifth_macro_tt'):.2f} ns.")

    text += heading("Electrical characteristics", "-")
    table, offsets, sigma = electrical(rows)
    text += [
        "The figures below are the worst of every read and write of each run. The macro runs are the",
        "checkerboard and its inverse written to and read from all 16 words at code 3. A figure marked",
        "extracted comes from the macro with the drawn column's extracted netlist (capacitance only) in",
        "place of its estimated wire loads, and the rest of the macro on its schematic. Schematic means",
        "the schematic alone. No figure in this table comes from the behavioural model.",
        "",
        "The corners are tt (1.80 V, 25 C), ss (1.62 V, -20 C, high resistors and capacitors), ff (1.98 V,",
        "85 C, low resistors and capacitors), sf (fast NMOS, slow PMOS, 1.62 V, -20 C) and fs (slow NMOS,",
        "fast PMOS, 1.62 V, 85 C). Power and offset are specified at tt only.",
        "",
    ]
    text += list_table("Electrical characteristics over the corners",
                       ["Figure", "Limit", *CORNERS, "View", "Runs"], table, (20, 12, 7, 7, 7, 7, 7, 9, 24))
    text += [
        "The sense margin is the distance of RBL from VREF when LAT rises, for the weaker of the two data",
        "states. The VREF droop is how far VREF sits below its ideal tap when LAT rises. The equaliser",
        "residual is the difference left between the pair's outputs as RWL rises. The standby current",
        "misses its stretch row (see Standby current below).",
        "",
    ]
    text += model_section(rows, leave_out_window)

    text += heading("Reference codes", "-")
    ladder, currents = ladder_table()
    text += [
        "Code k connects tap k + 1 of a 45-unit res_high_po string, counted from VDD, to VREF, so VREF is",
        "VDD (44 - k) / 45 and one step is VDD / 45 (40 mV at 1.80 V). Code 3 is the normal read code and",
        "the code that every macro run uses. A higher code lowers VREF, which gives a stored 1 more margin",
        "and a stored 0 less, and a lower code does the reverse.",
        "",
    ]
    text += list_table("VREF by code at tt, 25 C, in mV (ladder bench, runs "
                       + ", ".join(ladder_run(vdd) for vdd in SUPPLIES) + ", schematic)",
                       ["Code", "Tap", *[f"{vdd:.2f} V" for vdd in SUPPLIES]], ladder)
    text += [
        "The ladder draws " + ", ".join(f"{current:.1f}" for current in currents)
        + " uA at " + ", ".join(f"{vdd:.2f}" for vdd in SUPPLIES) + " V while SLEEP is low.",
        "The bench (``datasheet/ladder.sp``) holds one ladder for each code at its DC operating point,",
        "awake and with PRE_B low, with VREF unloaded as the sense amplifiers' gates leave it. It does",
        "not include the droop while sensing, which is in the electrical table.",
        "",
    ]

    text += screen_section(settle_cycles, ports)
    text += waits_section(rows, settle_cycles)
    text += plots_section(rows, offsets, sigma, leave_out_window)
    text += standby_section()

    (DOC / "datasheet.rst").write_text("\n".join(text).rstrip() + "\n")


def screen_section(settle_cycles, ports):
    per_code = settle_cycles + 1 + 2 * (2 * gen_benches.WORDS + 3)
    total = len(CODES) * per_code + settle_cycles + 2
    text = heading("Test mode: read-margin screen", "-")
    text += [
        "The screen (``rtl/hinread_screen.sv``) sits between the test controller and the macro. When",
        "start is raised it takes over the macro's inputs and steps REF from code 0 to 7. After each step",
        f"it waits SETTLE_CYCLES clock cycles (default {settle_cycles}) for VREF, writes the checkerboard",
        "(5555 to even words, AAAA to odd words), reads it back, writes the inverse and reads that back.",
        "A column passes at a code when every bit it returned at that code was right, and the screen",
        "keeps an 8-bit pass mask for every column. It then puts back the code that was on its code",
        "input when start was raised, waits SETTLE_CYCLES again and raises done. The macro's contents are",
        "lost.",
        "",
        "The state machine runs on the rising edge of clk and its commands to the macro change on the",
        "falling edge, so the macro sees half a period of setup and hold. Read data are taken a whole",
        "period after the macro captured the address, so the clock period must be longer than the read",
        "access. SETTLE_CYCLES times the period must be at least the wait after a change of REF given",
        "below.",
        "",
        f"A screen takes {per_code} cycles for each code (the wait, 32 writes, 32 reads and two drains of",
        f"three cycles), {total} cycles in all with the default wait, about "
        f"{total / SCREEN_CLOCK_MHZ:.0f} us at {SCREEN_CLOCK_MHZ} MHz.",
        "",
    ]
    port_rows = [[name, direction, str(width), SCREEN_PORTS[name]] for direction, width, name in ports]
    text += list_table("Ports of the screen", ["Port", "Direction", "Width", "Function"], port_rows, (10, 12, 8, 70))
    text += [
        "After done rises, col selects a column and the four outputs describe its pass mask:",
        "",
    ]
    text += list_table("Report of the selected column", ["none", "gap", "lo and hi", "Meaning"], [
        ["1", "0", "not valid", "the column failed at every code"],
        ["0", "1", "not valid", "the column passed at lo and hi but failed at a code between them"],
        ["0", "0", "valid", "the column passed at every code from lo to hi and failed outside"],
    ], (8, 8, 14, 70))
    text += [
        "A column whose window runs from lo = 1 to hi = 6, for example, reads right with VREF up to two",
        "steps above and three steps below its level at code 3. The lowest passing code is set by the",
        "stored 1, whose RBL must stay above VREF, and the highest by the stored 0, whose RBL must fall",
        "below VREF by the time LAT rises. A column whose window does not contain code 3 reads wrong in",
        "normal operation.",
        "",
    ]
    return text


def reference_figures():
    """{corner: (settle after REF 0 to 7, settle after SLEEP falls at code 7)} in ns, and the view."""
    found, views = {}, set()
    for corner in CORNERS:
        folder = point_folder(REFERENCE_RUN, "reference", corner)
        found[corner] = tuple(figure(folder, name, REFERENCE_RUN) for name in ("settle_code_ns", "settle_sleep_ns"))
        views.add(view(folder))
    return found, " and ".join(sorted(views))


def microseconds(nanoseconds):
    return f"{nanoseconds / 1e3:g} us"


def waits_section(rows, settle_cycles):
    reference, reference_view = reference_figures()
    code_wait, sleep_wait = rows["reference_settle_code"]["max"], rows["reference_settle_sleep"]["max"]
    screen_wait = settle_cycles * 1e3 / SCREEN_CLOCK_MHZ
    text = heading("SLEEP and REF waiting times", "-")
    text += [
        "REF and SLEEP are not registered, and VREF settles on its 10 pF capacitor after either changes.",
        f"Wait {microseconds(code_wait)} after any change of REF and {microseconds(sleep_wait)} after SLEEP falls "
        "before the next access,",
        "and hold EN low while SLEEP or RET is high and during the wait. After power-up, hold EN low and wait",
        "2 us after VDD reaches its range before the first access. The screen waits SETTLE_CYCLES cycles",
        f"({settle_cycles} by default) after each change of REF, which is {microseconds(screen_wait)} at its fastest "
        f"clock of {SCREEN_CLOCK_MHZ} MHz"
        + ("." if screen_wait >= code_wait else ", shorter than the wait after REF, so the screen's clock must be "
           f"at most {settle_cycles * 1e3 / code_wait:g} MHz."),
        "",
        "The waits come from the reference bench, which times how long VREF takes to come within a quarter",
        "of a ladder step of its tap. It steps REF from code 0 to 7, the largest change and the tap of",
        "highest source resistance, and lets SLEEP fall at code 7.",
        "",
    ]
    body = [[corner, f"{code:.0f}", f"{sleep:.0f}"] for corner, (code, sleep) in reference.items()]
    body.append(["wait given", f"{code_wait:.0f}", f"{sleep_wait:.0f}"])
    text += list_table(f"VREF within a quarter step of its tap, ns (reference bench, run {REFERENCE_RUN}, "
                       f"{reference_view})", ["Corner", "After REF 0 to 7", "After SLEEP falls at code 7"], body)
    slowest = {index: max(reference, key=lambda corner: reference[corner][index]) for index in (0, 1)}
    over = [f"{corner} ({label})" for index, label, wait in ((0, "REF", code_wait), (1, "SLEEP", sleep_wait))
            for corner in CORNERS if reference[corner][index] > wait]
    if slowest[0] == slowest[1]:
        slowest_text = (f"The slowest corner is {slowest[0]}, with {reference[slowest[0]][0]:.0f} ns after the change "
                        f"of REF and {reference[slowest[1]][1]:.0f} ns after SLEEP falls.")
    else:
        slowest_text = (f"The slowest corner is {slowest[0]} after the change of REF ({reference[slowest[0]][0]:.0f} ns) "
                        f"and {slowest[1]} after SLEEP falls ({reference[slowest[1]][1]:.0f} ns).")
    text += [
        slowest_text + (" Every corner settles within the waits given."
                        if not over else f" The waits given are too short at {', '.join(over)}."),
        "",
        "The reference bench holds the ladder and the bias with the 16 sense pairs' gates on VREF and",
        "their tails off. It has no bit cells, no clock and no reads, so it does not see the droop that",
        "sensing causes on VREF. The whole macro is checked by the settle bench, which steps REF from 3 to 0",
        "and then to 7, raises and lowers SLEEP at code 3, and reads 1 us after each change with no",
        "clock in between.",
        "",
    ]
    settle = settle_figures()

    def span(corner, name):
        low, high = min(settle[corner][name]), max(settle[corner][name])
        return f"{low:.1f} to {high:.1f}"

    text += list_table("VREF against its tap 1 us after a change, mV (settle bench, run fifth_settle, "
                       f"{view(point_folder('fifth_settle', 'settle', 'tt'))} column)",
                       ["Change", "tt", "ss"], [
                           ["REF 3 to 0", span("tt", "code0"), span("ss", "code0")],
                           ["REF 0 to 7", span("tt", "code7"), span("ss", "code7")],
                           ["SLEEP falls, code 3", span("tt", "wake"), span("ss", "wake")],
                           ["read errors after the changes (bits)", f"{settle['tt']['errors']:.0f}",
                            f"{settle['ss']['errors']:.0f}"],
                       ])
    worst = {corner: max(settle[corner]["code7"], key=abs) for corner in ("tt", "ss")}
    near = max(abs(value) for corner in ("tt", "ss") for name in ("code0", "wake") for value in settle[corner][name])
    quarter = {corner: corner_supply(corner) / 45 / 4 * 1e3 for corner in ("tt", "ss")}
    text += [
        f"Every read 1 us after a change was right. At codes 0 and 3 VREF is within {near:.1f} mV of its tap by then,",
        f"but at code 7 it is still {worst['tt']:.1f} mV off at tt and {worst['ss']:.1f} mV at ss, against a quarter "
        f"step of {quarter['tt']:.1f} and",
        f"{quarter['ss']:.1f} mV. The 1 us reads are a check of the whole macro, not a shorter wait.",
        "",
        "Not measured: the whole macro read after the waits given, changes of REF other than those above,",
        "and the whole macro at ff, sf and fs. The reference bench ran every corner at the supply and",
        "temperature given under Electrical characteristics.",
        "",
    ]
    return text


def plots_section(rows, offsets, sigma, leave_out_window):
    text = heading("Plots", "-")

    text += heading("Read access against supply", "~")
    curves = {}
    views = set()
    for temperature in TEMPERATURES:
        for vdd in SUPPLIES:
            folder = point_folder(timing_run(vdd, temperature), "timing", "tt")
            curves.setdefault(temperature, []).append((vdd, figure(folder, "access_ns", timing_run(vdd, temperature))))
            views.add(view(folder))
    datasheet_plots.access_against_supply(curves, rows["read_access"]["max"], DOC / "datasheet_access.png")
    names = [timing_run(vdd, temperature) for temperature in TEMPERATURES for vdd in SUPPLIES]
    slowest = max(((temperature, vdd, access) for temperature, points in curves.items() for vdd, access in points),
                  key=lambda point: point[2])
    text += [
        "The timing bench writes and reads one word of each pattern (5555, AAAA, 0000, FFFF) with tt",
        f"transistors, and the access is the slowest of its four reads. It ran on the {' and '.join(sorted(views))}",
        f"column. The slowest point is {slowest[2]:.2f} ns at {slowest[1]:.2f} V and {slowest[0]} C. The supply",
        "matters far more than the temperature, and the slow corners of the electrical table add the",
        "process on top.",
        "",
    ]
    text += image("datasheet_access.png",
                  f"Read access at tt against VDD at three temperatures, drawn by {SCRIPT} from runs "
                  f"{', '.join(names)} (timing bench).")

    text += heading("Shmoo of the reference code", "~")
    names = [window_run(vdd) for vdd in SUPPLIES]
    if leave_out_window:
        text += [
            f"Left out of this build, because the runs of the window bench ({', '.join(names)})",
            "did not exist when it was made. The window bench sweeps the code of one column on transistors",
            "and on the model.",
            "",
        ]
    else:
        text += shmoo(names)
    text += heading("Sense amplifier offset", "~")
    datasheet_plots.offset_histogram(offsets, sigma, DOC / "datasheet_offset.png")
    text += [
        "The offset bench ramps RBL so that it reaches VREF plus a trial offset as LAT rises, and finds",
        f"the input at which the decision flips, in {len(offsets)} fixed-seed mismatch samples at tt. The row judges",
        f"the sigma, {sigma:.2f} mV. The mean of {statistics.mean(offsets):.1f} mV is not mismatch: the",
        "pair's output still lags the falling bitline at LAT, which favours a stored 1 and costs a stored 0",
        "the same margin (Sizing of the sense path, ladder and bias, Offset budget).",
        "",
    ]
    text += image("datasheet_offset.png",
                  f"Input trip points of the {len(offsets)} samples, schematic sense amplifier, drawn by "
                  f"{SCRIPT} from run ds_offset_tt (offset bench).")

    text += heading("Hold butterfly", "~")
    # The snm bench turns on the statistical models, which the sign-off command allows only with
    # samples, so there is no nominal run. The plot shows the tt sample with the least margin.
    folders = sample_folders("ds_snm_corners", "snm", "tt", SNM_SAMPLES)
    folder = min(folders, key=lambda path: figure(path, "hold_snm_mv", "ds_snm_corners"))
    try:
        sweep, out_a, out_b = snm.read_sweep(folder / "snm.txt")
        margin = snm.hold_snm(sweep, out_a, out_b) * 1e3
    except snm.SnmError as error:
        raise DatasheetError(f"run ds_snm_corners, {folder.name}: {error}") from None
    datasheet_plots.butterfly(sweep, out_a, out_b, margin, DOC / "datasheet_butterfly.png")
    sample = folder.name.rsplit("_", 1)[-1]
    text += [
        "Two half cells of the bit cell with the wordline low and the bitlines at VDD, swept open loop.",
        "The hold noise margin is the side of the largest square in the smaller lobe. The curves are the",
        f"tt sample with the least margin of {SNM_SAMPLES} ({margin:.0f} mV, sample {sample}); the electrical",
        "table gives the least sample at each corner.",
        "",
    ]
    text += image("datasheet_butterfly.png",
                  f"Hold butterfly of mismatch sample {sample} at tt, {view(folder)} cell, drawn by {SCRIPT} from "
                  "snm.txt of run ds_snm_corners (snm bench).")

    text += heading("Power against clock rate", "~")
    points, names, views = [], [], set()
    for rate in POWER_RATES:
        bench = "power" if rate == 20 else f"power_{rate}mhz"
        folder = point_folder(power_run(rate), bench, "tt")
        points.append((rate, figure(folder, "power_uw", power_run(rate))))
        names.append(power_run(rate))
        views.add(view(folder))
    datasheet_plots.power_against_rate(points, (20, rows["power"]["max"]), DOC / "datasheet_power.png")
    schedule, fill = gen_benches.power_schedule()
    measured = len(schedule.cycles) - fill
    slope, offset = numpy.polyfit([rate for rate, _ in points], [power for _, power in points], 1)
    text += [
        "Reads of checkerboard words alternate with writes of their inverse, so that every written cell",
        "flips, after the checkerboard has been written to every word. The power is averaged over the",
        f"{measured} measured cycles at tt on the {' and '.join(sorted(views))} column. Between {points[0][0]} and "
        f"{points[-1][0]} MHz",
        f"it rises by about {slope:.1f} uW for each MHz, and a straight line through the points meets 0 MHz at",
        f"about {offset:.0f} uW ({offset / corner_supply('tt'):.0f} uA at {corner_supply('tt'):.2f} V). That standing current "
        "is drawn by the ladder,",
        "the bias lines and the current that each sense amplifier keeps on between reads (Sizing of the",
        "sense path, ladder and bias), and SLEEP turns all of it off.",
        "",
    ]
    text += image("datasheet_power.png",
                  f"Average power at tt against the clock, drawn by {SCRIPT} from runs {', '.join(names)} (power bench; "
                  f"the decks other than 20 MHz are typed out by {SCRIPT} decks from the power bench's generator).")

    text += heading("Column layout", "~")
    if not (DOC / "column_layout.png").exists():
        raise DatasheetError("doc/column_layout.png is missing; make it with python3 layout/render.py")
    text += [
        "One column as drawn, turned on its side: sixteen 8T cells on one RBL, the RBL precharge device",
        "and the sense amplifier. Columns abut side by side without mirroring. The rest of the macro is",
        "not drawn, and its figures use estimated wire loads.",
        "",
    ]
    text += image("column_layout.png", "The drawn column, by layout/render.py from build/gds/hinread_column.gds "
                  "(Column layout).")
    return text


def shmoo(names):
    grids, models, views, margins, steps = {}, {}, set(), {}, []
    for vdd, run in zip(SUPPLIES, names):
        passes, summary, folder = window_results(run)
        steps += [summary[column][2] for column in WINDOW_COLUMNS]
        views.add(view(folder))
        for column in WINDOW_COLUMNS:
            for code in CODES:
                grids.setdefault(column, {})[(vdd, code)] = passes[column]["transistor"][code]
                models.setdefault(column, {})[(vdd, code)] = passes[column]["model"][code]
        if vdd == corner_supply("tt"):
            device, length = stress_device(folder)
            rows = read_window(folder / "window.csv")
            for column in WINDOW_COLUMNS:
                margins[column] = statistics.mean(row.margin_mv for row in rows if row.column == column
                                                  and row.source == "transistor" and row.bit == 1)
    datasheet_plots.shmoo(grids, models, SUPPLIES, CODES, DOC / "datasheet_shmoo.png")
    tt_run = window_run(corner_supply("tt"))

    def windows(column):
        found = [window_text({code: grids[column][(vdd, code)] for code in CODES}) for vdd in SUPPLIES]
        if len(set(found)) == 1:
            return f"{found[0]} at every supply"
        return spoken(f"{text} at {vdd:.2f} V" for text, vdd in zip(found, SUPPLIES))

    differ = [f"code {code} of the {column} column at {vdd:.2f} V" for column in WINDOW_COLUMNS for vdd in SUPPLIES
              for code in CODES if models[column][(vdd, code)] != grids[column][(vdd, code)]]
    text = [
        "The window bench writes and reads the checkerboard and its inverse in one drawn column at every",
        "code, with tt transistors at the supply of each run. A column passes at a code when every read of",
        "both patterns at that code is right, as in the screen. The stressed column is the same column",
        f"with a poly resistor ({device}, l = {length:g} um) from RBL to VSS. The resistor is part of the",
        "bench, a stimulus that stands for a leaky column, and not part of the macro. It pulls a stored 1's",
        f"RBL down before LAT. At {corner_supply('tt'):.2f} V the margin of a stored 1, averaged over the codes, is "
        f"{margins['plain']:.0f} mV in the",
        f"plain column and {margins['stressed']:.0f} mV in the stressed one (run {tt_run}), so the stressed column "
        "fails at the low codes, where VREF is highest.",
        "",
        f"The plain column's window is {windows('plain')}, and the stressed column's is {windows('stressed')}.",
        "The screen on the model " + ("agrees with the transistors at every point."
                                      if not differ else f"differs from the transistors at {spoken(differ)}, "
                                      f"and its window's edges are at most {max(steps)} "
                                      f"code{'' if max(steps) == 1 else 's'} from theirs."),
        "",
    ]
    text += image("datasheet_shmoo.png",
                  f"Pass and fail over code and supply of the plain column and of the stressed column (a poly resistor "
                  f"from RBL to VSS in the bench, not part of the macro), transistor sweep at tt on the "
                  f"{' and '.join(sorted(views))} column, hatched where the screen on the model differs. Drawn by "
                  f"{SCRIPT} from window.csv of runs {', '.join(names)} (window bench).")
    return text


def standby_section():
    split, split_view = split_figures()
    folder = point_folder("ds_leakage", "leakage", "ff")
    leakage, leakage_view = figure(folder, "standby_ua", "ds_leakage"), view(folder)
    labels = {
        "array": "bit cells, 256",
        "decoder": "row decoder and wordline drivers",
        "control": "input registers and read and write timing",
        "sense": "sense amplifiers and RBL precharge",
        "write": "write drivers",
        "output": "output latches and Q drivers",
        "reference": "ladder and bias",
    }
    text = heading("Standby current", "-")
    text += [
        "With SLEEP high the ladder, the bias lines and the tails are off, and the macro draws the leakage",
        "of its cells and periphery. Almost all of it is subthreshold leakage of minimum-length PMOS devices",
        "that are off in SLEEP, mostly in the periphery (Standby current, Where the current goes). The split",
        f"below is at ff, 1.98 V and 85 C, with the checkerboard stored, on the {split_view} macro. The standby",
        f"bench on the {leakage_view} column gives {leakage:.2f} uA at ff (electrical table, run ds_leakage).",
        "",
    ]
    body = [[labels[name], f"{split[name]:.2f}"] for name in labels]
    body.append(["total", f"{split['standby']:.2f}"])
    text += list_table("Standby current by supply branch at ff, uA (leakage split bench, run off_leakage_split_ff)",
                       ["Block", "Current (uA)"], body)
    rest = split["standby"] - split["array"]
    text += [
        "A retention mode, which lowers only the array's supply while SLEEP is high, is not built. It can",
        f"save at most the array's {split['array']:.2f} uA of the {split['standby']:.2f} uA, about "
        f"{100 * split['array'] / split['standby']:.0f} %, so the macro would still draw at least {rest:.1f} uA at ff.",
        "This is an estimate from the split, not a simulation of such a mode. The periphery has to leak",
        "less before a lowered array supply matters (Standby current, What would bring it to 1 uA).",
        "",
    ]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", default="document", choices=("document", "decks", "runs", "missing"),
                        help="document (default): write doc/datasheet.rst and its plots from existing runs; "
                             "decks: type out the power decks; runs: make the missing runs; missing: list them")
    parser.add_argument("--parallel", type=int, default=3, help="runs at once for the runs step")
    parser.add_argument("--leave-out-window", action="store_true",
                        help="write the shmoo section as not built instead of failing while the window runs are missing")
    args = parser.parse_args(argv)
    try:
        if args.step == "decks":
            write_decks()
        elif args.step == "runs":
            return make_runs(args.parallel)
        elif args.step == "missing":
            for job in missing_runs():
                print(f"{job.name}: {' '.join(job.command)}")
        else:
            build(args.leave_out_window)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
