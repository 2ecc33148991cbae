"""Datasheet of the macro from finished sign-off runs"""

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from PIL import Image

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from . import osc, raw, stage  # noqa: E402
from .measure import MeasureError, spectrum  # noqa: E402

CONFIG = "signoff/shuquad.toml"
CCII_CONFIG = "signoff/ccii.toml"
TEMPLATE = "doc/datasheet_template.md"
LAYOUT_PNG = "doc/ccii_layout.png"
OWN_OUTPUTS = re.compile(r"^doc/(datasheet\.md|ds_\w+\.png)$")
MARKER = re.compile(r"^<!-- generated: ([a-z_]+) -->$")
TEMPLATE_NOTE = re.compile(r"\A<!--.*?-->\n+", re.S)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
TARGET_KHZ = 50.0
LIMIT_PCT = 1.0
DEFAULT_T2 = 1
PNG_INCHES = (7.0, 4.5)
PNG_DPI = 100

# benches run by signoff sim outside the whole run: label, and the flags of their runs
SIM_BENCHES = {"stage": ("C", "--schematic --samples 0"), "powerdown": ("D", "--samples 0")}


class DatasheetError(RuntimeError):
    """A run, report, bench folder or figure that the datasheet needs is missing or unreadable."""


@dataclass
class Row:
    label: str
    bench: str
    figure: str
    unit: str
    where: str
    conditions: str
    source: str = ""
    digits: int = 3
    scope: str = ""  # words after where the values come from, e.g. that they bound the corners only


CORNERS_ONLY = " only, not a maximum over the range"


# Electrical characteristics: where is corners, samples, corners+samples, tt or corners_85
CHARACTERISTICS = (
    Row("Frequency, default code", "osc", "freq_khz", "kHz", "corners", "untrimmed, T2 = 01, T3 = 01100, T1 = 101",
        digits=4),
    Row("Frequency error after trim", "trim", "freq_err_pct", "%", "corners",
        "|f - 50 kHz| at the trimmed code, timed by the tester's counter"),
    Row("Lag of IOUT_Q behind IOUT_I", "osc", "phase_deg", "deg", "corners+samples", "fundamentals by DFT"),
    Row("THD, IOUT_I", "osc", "thd_i_pct", "%", "corners+samples", "harmonics 2 to 10, default code"),
    Row("THD, IOUT_Q", "osc", "thd_q_pct", "%", "corners+samples", "harmonics 2 to 10, default code"),
    Row("Amplitude, IOUT_I", "osc", "amp_i_mvpp", "mVpp", "corners+samples",
        "across the 160 kOhm res_high_po to VCM, default code"),
    Row("Amplitude, IOUT_Q", "osc", "amp_q_mvpp", "mVpp", "corners+samples",
        "across the 160 kOhm res_high_po to VCM, default code"),
    Row("Start-up from the EN edge", "osc", "startup_ms", "ms", "corners+samples",
        "until both envelopes stay above 90 % of final"),
    Row("Start-up after power-on, EN tied to VDD", "poweron", "startup_ms", "ms", "corners",
        "VDD ramps from 0 in 1 ms, counted from the ramp's end"),
    Row("Supply power, oscillating", "osc", "power_uw", "uW", "corners",
        "mean over the last 1 ms, reference current included"),
    Row("VDD pin current, powered down", "powerdown", "idd_pd_na", "nA", "corners",
        "EN low, the 2 uA reference excluded", scope=CORNERS_ONLY),
    Row("Supply current with the reference, powered down", "powerdown", "supply_pd_ua", "uA", "corners",
        "EN low, the IREF pin still sinks the reference", scope=CORNERS_ONLY),
    Row("Ripple spur, IOUT_I", "ripple", "spur_i_dbc", "dBc", "corners",
        "20 mVpp 20 kHz square on VDD, worst line 10 to 200 kHz"),
    Row("Ripple spur, IOUT_Q", "ripple", "spur_q_dbc", "dBc", "corners",
        "20 mVpp 20 kHz square on VDD, worst line 10 to 200 kHz"),
    Row("VDD-to-ZP3 transadmittance", "psr", "gm_vdd_us", "uS", "samples",
        "worst of the square's lines 20 to 180 kHz; typical is the samples' mean"),
    Row("Follower bandwidth, conveyor 1 in place", "ccii", "bw1_mhz", "MHz", "corners", "Vx/Vy -3 dB, real next stage"),
    Row("Follower bandwidth, conveyor 2 in place", "ccii", "bw2_mhz", "MHz", "corners", "Vx/Vy -3 dB, real next stage"),
    Row("Follower bandwidth, one conveyor", "bw", "follower_mhz", "MHz", "corners", "the heavier of its two loads"),
    Row("Phase margin, conveyor 1", "loop", "pm1_deg", "deg", "corners", "follower loop with its next stage"),
    Row("Phase margin, conveyor 2", "loop", "pm2_deg", "deg", "corners", "follower loop with its next stage"),
    Row("Phase margin, mid-rail buffer", "loop", "pm_vcm_deg", "deg", "corners", "the macro's load on VCM"),
    Row("Phase margin, limiter's followers", "loop", "pm_lim_deg", "deg", "corners", "the worse side"),
    Row("QFG high-pass corner", "qfg", "corner_hz", "Hz", "corners_85", "worst conveyor, at 85 C"),
    Row("R3 reach below the default code", "model", "r3_down_pct", "%", "corners", "in frequency, T2 = 01",
        "model on the simulated R3 array (schematic)", digits=4),
    Row("R3 reach above the default code", "model", "r3_up_pct", "%", "corners", "in frequency, T2 = 01",
        "model on the simulated R3 array (schematic)", digits=4),
    Row("R3 largest step", "model", "r3_step_pct", "%", "corners", "in frequency, neighbouring codes, T2 = 01",
        "model on the simulated R3 array (schematic)", digits=4),
    Row("Start margin (excess at node A)", "model", "excess_pct", "%", "corners", "default code, in units of 1/R2",
        "model"),
    Row("Model against transistors", "model", "agree_pct", "%", "corners", "|f_model - f_transistors|, default code",
        "model against extracted conveyors, schematic blocks"),
    Row("Frequency drift over -40 to 85 C after one trim", "model", "tempdrift_pct", "%", "tt",
        "trimmed at 27 C, worst end of the range", "model"),
    Row("Phase noise at 1 kHz offset", "model", "pn_1khz_dbc_est", "dBc/Hz", "corners", "default code",
        "model, an estimate from .noise"),
    Row("Phase noise at 10 kHz offset", "model", "pn_10khz_dbc_est", "dBc/Hz", "corners", "default code",
        "model, an estimate from .noise"),
    Row("Period jitter, rms", "model", "jitter_ppm_est", "ppm", "corners", "of the period, default code",
        "model, an estimate from .noise"),
)

TRIM_FIGURES = ("t2code", "t3code", "t1code", "f_khz", "freq_err_pct", "amp_i_mvpp", "amp_q_mvpp", "thd_i_pct",
                "thd_q_pct", "startup_ms")
YIELD_FIGURES = ("yield_parts", "yield_rejected_pct", "yield_trim_pct", "yield_start_pct", "yield_amp_pct", "yield_thd_pct", "yield_pct",
                 "yield_worst_error_pct")
STAGE_FIGURES = ("iq_n_ua", "iq_p_ua", "ix_peak_ua", "in_peak_ua", "in_min_ua", "ip_peak_ua", "ip_min_ua",
                 "share_p_pct")


# ---- numbers and text ----

def number(value, digits=4):
    """value with digits significant figures, in fixed notation."""
    value = float(value)
    if not math.isfinite(value):
        raise DatasheetError(f"a figure reads {value}")
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def code(value, bits):
    return format(int(round(value)), f"0{bits}b")


def row_numbers(values, digits=3):
    """values with one number of decimals: digits significant figures of the largest."""
    largest = max(abs(float(value)) for value in values)
    if not math.isfinite(largest):
        raise DatasheetError(f"a figure reads {largest}")
    decimals = 0 if largest == 0 else max(0, digits - 1 - int(math.floor(math.log10(largest))))
    return [f"{float(value):.{decimals}f}" for value in values]


def cell(value):
    return re.sub(r"(?<!\\)\|", r"\\|", str(value))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def read_logs(folder):
    """Every `name = number` line of a bench folder's logs; later logs win."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such bench folder")
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE_LINE.match(line)
            if found:
                figures[found.group(1)] = float(found.group(2))
    return figures


# ---- the tree and its runs ----

def git(root, *arguments):
    try:
        done = subprocess.run(["git", "--no-optional-locks", *arguments], cwd=root, capture_output=True, text=True,
                              timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git {' '.join(arguments)} could not run: {error}") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {done.stderr.strip()}")
    return done.stdout


def tree_state(root):
    """(short commit, changed paths): the tree's HEAD and its uncommitted changes, the datasheet's own aside."""
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    changed = []
    for line in git(root, "status", "--porcelain").splitlines():
        path = line[3:].split(" -> ")[-1].strip('"')
        if path and not OWN_OUTPUTS.match(path):
            changed.append(path)
    return commit, changed


def corners(root, config):
    """The [[corner]] tables of a configuration and its includes, in order."""
    found, pending, seen = [], [config], set()
    while pending:
        path = Path(root) / pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        found += data.get("corner", [])
    if not found or "tt" not in [corner["name"] for corner in found]:
        raise DatasheetError(f"{config}: no [[corner]] list with tt")
    return found


def netlist_kind(folder):
    """What a run simulated, from the netlists it wrote: schematic, extracted, or extracted conveyors."""
    names = [path.name for path in (Path(folder) / "netlists").glob("*.spice")]
    if not names:
        raise DatasheetError(f"{folder}: no netlists folder: not a finished signoff run")
    schematic = sorted(name[:-len(".schematic.spice")] for name in names if name.endswith(".schematic.spice"))
    drawn = sorted(name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice"))
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted"
    if drawn == ["ccii"]:
        return "extracted conveyors, schematic blocks"
    return f"extracted {', '.join(drawn)}, schematic {', '.join(schematic)}"


def file_date(paths):
    stamp = max(Path(path).stat().st_mtime for path in paths)
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def stale_inputs(root, report):
    """Inputs of a run whose files differ from the tree now (built files aside)."""
    differ = []
    for name, digest in report.get("inputs", {}).items():
        path = os.path.normpath(name)
        if path.startswith("build/"):
            continue
        try:
            now = hashlib.sha256((Path(root) / path).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            differ.append(path)
    return differ


@dataclass
class Run:
    label: str
    command: str
    date: str
    verdict: str
    netlists: str
    folders: dict
    report: dict = None


def signoff_run(root, label, config, folder):
    """A finished `signoff run`: its report, verdict and date, checked against the tree."""
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no report: run `signoff run {config}` first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: not readable: {error}") from None
    if "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{report_path}: no verdict or checks: the run did not finish")
    differ = stale_inputs(root, report)
    if differ:
        raise DatasheetError(f"{folder} was run on other inputs than the tree holds now ({', '.join(differ)}): "
                             f"run `signoff run {config}` again")
    date = str(report.get("date") or file_date([report_path]))[:10]
    return Run(label, f"signoff run {config}", date, report["verdict"], netlist_kind(folder), {"": folder}, report)


def sim_runs(bench, sims, corner_names, config):
    """The `signoff sim` runs of one bench, one --out folder a corner under sims/BENCH/CORNER."""
    label, flags = SIM_BENCHES[bench]
    folders, kinds, logs = {}, set(), []
    for corner in corner_names:
        folder = Path(sims) / bench / corner
        inner = folder / "spec" / bench / corner
        if not inner.is_dir():
            raise DatasheetError(f"{inner}: no such bench folder: run `signoff sim {config} {bench} --corner "
                                 f"{corner} {flags} --out {folder}` (make datasheet-runs)")
        folders[corner] = inner
        kinds.add(netlist_kind(folder))
        logs += [inner / name for name in LOGS if (inner / name).is_file()]
    if len(kinds) != 1:
        raise DatasheetError(f"{sims}/{bench}: its corners ran on different netlists ({', '.join(sorted(kinds))})")
    if not logs:
        raise DatasheetError(f"{sims}/{bench}: no logs")
    command = f"signoff sim {config} {bench} --corner CORNER {flags}"
    return Run(label, command, file_date(logs), "a bench run, no verdict", kinds.pop(), folders)


class Sources:
    """The runs a datasheet is made of, and the figures of their bench folders."""

    def __init__(self, root=".", run=None, ccii=None, sims=None, config=CONFIG):
        self.root = Path(root)
        self.config = config
        self.corners = corners(self.root, config)
        self.corner_names = [corner["name"] for corner in self.corners]
        self.main = signoff_run(self.root, "A", config, run or self.root / "build/signoff/shuquad")
        self.ccii = signoff_run(self.root, "B", CCII_CONFIG, ccii or self.root / "build/signoff/ccii")
        sims = sims or self.root / "build/datasheet"
        self.sims = {bench: sim_runs(bench, sims, self.corner_names, config) for bench in SIM_BENCHES}
        self.commit, self.changed = tree_state(self.root)
        self.cache = {}
        for run in self.runs():
            print(f"datasheet: run {run.label}: {run.command}, {run.date}, {run.netlists}", flush=True)

    def runs(self):
        return [self.main, self.ccii] + list(self.sims.values())

    def run_of(self, bench):
        if bench in self.sims:
            return self.sims[bench]
        return self.ccii if bench == "bw" else self.main

    def folder(self, bench, where):
        run = self.run_of(bench)
        if bench in self.sims:
            if where not in run.folders:
                raise DatasheetError(f"{bench}: no run at {where}")
            return run.folders[where]
        return run.folders[""] / "spec" / bench / where

    def figures(self, bench, where):
        key = (bench, where)
        if key not in self.cache:
            self.cache[key] = read_logs(self.folder(bench, where))
        return self.cache[key]

    def value(self, bench, where, figure):
        figures = self.figures(bench, where)
        if figure not in figures:
            raise DatasheetError(f"{self.folder(bench, where)}: the {bench} bench printed no {figure}")
        return figures[figure]

    def samples(self, bench):
        base = self.main.folders[""] / "spec" / bench
        names = sorted((path.name for path in base.glob("tt_sample_*") if SAMPLE.match(path.name)),
                       key=lambda name: int(SAMPLE.match(name).group(1)))
        if not names:
            raise DatasheetError(f"{base}: no mismatch samples (tt_sample_N)")
        return names

    def selection(self, bench, where):
        if where == "corners":
            return list(self.corner_names)
        if where == "tt":
            return ["tt"]
        if where == "samples":
            return self.samples(bench)
        if where == "corners+samples":
            return self.corner_names + self.samples(bench)
        if where == "corners_85":
            return [f"{name}_temp_85" for name in self.corner_names]
        raise ValueError(f"unknown selection {where}")

    def source(self, row):
        return row.source or self.run_of(row.bench).netlists

    def tree(self):
        if not self.changed:
            return f"commit {self.commit}"
        return f"commit {self.commit} with uncommitted changes in {plural(len(self.changed), 'file')}"

    def stamp(self, run):
        return f"run {run.label}, {run.date}, {self.commit}{', dirty' if self.changed else ''}"


# ---- tables ----

def spread(pairs, typical_at=("tt", "tt_temp_85")):
    """(min, typical, max) of (where, value) pairs; typical is the value at tt, else the mean."""
    values = [value for _, value in pairs]
    named = dict(pairs)
    typical = next((named[name] for name in typical_at if name in named), float(np.mean(values)))
    return min(values), typical, max(values)


def characteristics(sources):
    rows = []
    for row in CHARACTERISTICS:
        where = sources.selection(row.bench, row.where)
        pairs = [(name, sources.value(row.bench, name, row.figure)) for name in where]
        low, typical, high = row_numbers(spread(pairs), row.digits)
        cells = ["", typical, ""] if len(pairs) == 1 else [low, typical, high]
        rows.append([row.label, *cells, row.unit, f"{row.conditions}; {describe(row.where, where)}{row.scope}",
                     sources.source(row), sources.run_of(row.bench).label])
    return table(["Parameter", "Min", "Typ", "Max", "Unit", "Conditions", "Source", "Run"], rows)


def describe(where, names):
    """Where a row's values come from, in words."""
    samples = plural(sum(1 for name in names if SAMPLE.match(name)), "mismatch sample")
    corners = plural(sum(1 for name in names if not SAMPLE.match(name)), "corner")
    return {"corners": corners, "tt": "tt", "samples": f"{samples} at tt",
            "corners+samples": f"{corners} and {samples} at tt",
            "corners_85": f"{corners}' process and supply at 85 C"}[where]


def corner_table(sources):
    rows = []
    for corner in sources.corners:
        passives = {"high": "high", "low": "low"}.get(corner.get("res"), "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Transistors", "VDD", "Temperature", "Resistors and capacitors"], rows)


def runs_table(sources):
    rows = [[run.label, f"`{run.command}`", run.date, run.verdict, run.netlists] for run in sources.runs()]
    return table(["Run", "Command", "Date", "Verdict", "Netlists"], rows)


def trim_table(sources):
    rows = []
    for name in sources.corner_names:
        value = {figure: sources.value("trim", name, figure) for figure in TRIM_FIGURES}
        rows.append([name, f"{code(value['t2code'], 2)} {code(value['t3code'], 5)} {code(value['t1code'], 3)}",
                     number(value["f_khz"]), number(value["freq_err_pct"], 3),
                     f"{number(value['amp_i_mvpp'], 3)} / {number(value['amp_q_mvpp'], 3)}",
                     f"{number(value['thd_i_pct'], 3)} / {number(value['thd_q_pct'], 3)}",
                     number(value["startup_ms"], 3)])
    header = ["Corner", "T2 T3 T1", "f (kHz)", "Error (%)", "Amplitude I / Q (mVpp)", "THD I / Q (%)",
              "Start-up (ms)"]
    main = sources.main
    lines = [table(header, rows), "",
             f"Source: the trim's transistor checks, {main.netlists}, run {main.label}."]
    return "\n".join(lines)


def read_parts(path):
    """error_pct and amp_mvpp of every Monte Carlo part of the trim."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no parts file: the trim at tt writes one")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path}: no parts")
    try:
        return (np.array([float(row["error_pct"]) for row in rows]),
                np.array([float(row["amp_mvpp"]) for row in rows]))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a part lacks error_pct or amp_mvpp, or it is garbled ({error})") from None


def yield_text(sources):
    value = {figure: sources.value("trim", "tt", figure) for figure in YIELD_FIGURES}
    errors, amplitudes = read_parts(sources.folder("trim", "tt") / "parts.csv")
    # parts the trim stops on have no trimmed swing: the spread is over the trimmed parts
    trimmed = np.isfinite(errors)
    if not trimmed.any():
        raise DatasheetError("the trim at tt rejected every Monte Carlo part")
    if errors.size != int(value["yield_parts"]):
        raise DatasheetError(f"the trim at tt prints {value['yield_parts']:g} parts and its parts file holds "
                             f"{errors.size}")
    amp_i = [sources.value("trim", name, "amp_i_mvpp") for name in sources.corner_names]
    amp_q = [sources.value("trim", name, "amp_q_mvpp") for name in sources.corner_names]
    rows = [["Parts the trim stops on (rejected)", number(value["yield_rejected_pct"], 3)],
            ["Parts trimmed within 1 %", number(value["yield_trim_pct"], 3)],
            ["Parts starting within 2 ms", number(value["yield_start_pct"], 3)],
            ["Parts at 300 mVpp or more", number(value["yield_amp_pct"], 3)],
            ["Parts at 1 % THD or less", number(value["yield_thd_pct"], 3)],
            ["Parts meeting all four", number(value["yield_pct"], 3)]]
    main = sources.main
    amplitudes = amplitudes[trimmed]
    sigma = amplitudes.std(ddof=1) if amplitudes.size > 1 else 0.0
    return "\n".join([
        table([f"Yield over {errors.size} parts drawn about tt (model)", "%"], rows), "",
        "Each part is drawn about the typical corner: the passives' process spread (the kit's res and cap corners "
        "taken as 3 sigma) and the mismatch of the block decks' samples (four in CI), the MOS process held at tt; "
        "each is trimmed at 27 C and 1.8 V as the production trim does, and its start-up, swing and THD are the "
        "worst over -40 to 85 C and 1.6 to 2.0 V. The model's THD is the limiter's alone, scaled to the THD that "
        "the trim measured on transistors at its kept code.", "",
        f"The worst trimmed error over the parts is {number(value['yield_worst_error_pct'], 3)} % (model, "
        f"run {main.label}).", "",
        f"At the trimmed code the amplitude spans {number(min(amp_i))} to {number(max(amp_i))} mVpp on IOUT_I and "
        f"{number(min(amp_q))} to {number(max(amp_q))} mVpp on IOUT_Q over the four corners ({main.netlists}, "
        f"run {main.label}). Over the {amplitudes.size} trimmed parts of the model the smaller output at the part's "
        f"worst condition spans "
        f"{number(amplitudes.min())} to {number(amplitudes.max())} mVpp, with a mean of "
        f"{number(amplitudes.mean())} mVpp and a standard deviation of {number(sigma, 3)} "
        f"mVpp (model, run {main.label})."])


def stage_table(sources):
    rows = []
    for name in sources.corner_names:
        value = {figure: sources.value("stage", name, figure) for figure in STAGE_FIGURES}
        rows.append([name, f"{number(value['iq_n_ua'], 3)} / {number(value['iq_p_ua'], 3)}",
                     number(value["ix_peak_ua"], 3),
                     f"{number(value['in_peak_ua'], 3)} / {number(value['in_min_ua'], 3)}",
                     f"{number(value['ip_peak_ua'], 3)} / {number(value['ip_min_ua'], 3)}",
                     number(value["share_p_pct"], 3)])
    header = ["Corner", "Quiescent XMNO / XMPO (uA)", "Peak out of X (uA)", "XMNO peak / least (uA)",
              "XMPO peak / least (uA)", "XMPO share of the swing (%)"]
    run = sources.sims["stage"]
    return "\n".join([table(header, rows), "", f"Source: {run.netlists}, run {run.label}."])


def layout_text(sources):
    report = sources.ccii.report
    area = report.get("figures", {}).get("ccii.area_um2")
    if area is None:
        raise DatasheetError("the conveyor's run reports no ccii.area_um2")
    checks = report["checks"]
    rows = [["Area", f"{area:,.0f} um2"]]
    for name, title in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        items = checks.get(name, {}).get("items", [])
        if not items:
            raise DatasheetError(f"the conveyor's run has no {name} check")
        rows.append([title, f"{checks[name]['status']}: {'; '.join(item['text'] for item in items)}"])
    return "\n".join([table(["The drawn conveyor", f"run {sources.ccii.label}"], rows)])


def status_text(sources):
    """The rows of run A's table that are not met, as signoff printed them."""
    path = sources.main.folders[""] / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: no table: the run did not finish")
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a row of {len(cells)} cells: {line}")
        if not cells[7].startswith("met"):
            rows.append([cells[0], cells[1], cells[2], cells[3], cells[7]])
    verdict = sources.main.verdict
    if not rows:
        return f"Every row of run A is met; its verdict is {verdict}."
    return "\n".join([f"Run A's verdict is {verdict}. These rows are not met:", "",
                      table(["Row", "Limit", "Worst", "Unit", "Status"], rows)])


# ---- figures ----

def new_figure():
    figure, axes = plt.subplots(figsize=PNG_INCHES)
    return figure, axes


def save(figure, axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # a 64-colour palette keeps a dense trace under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=PNG_DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def read_raw(path, names):
    try:
        plot = raw.last_plot(path)
    except raw.RawError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in names if name not in plot]
    if missing:
        raise DatasheetError(f"{path}: no vector {', '.join(missing)}")
    return plot


def startup_png(sources, path):
    folder = sources.folder("osc", "tt")
    plot = read_raw(folder / "osc.raw", ("time", "v(iout_i)", "v(iout_q)", "v(vcm)", "v(en)"))
    time = 1e3 * plot["time"]
    enable = plot["v(en)"]
    edge = time[np.argmax(enable > 0.5 * enable.max())]
    settled = edge + sources.value("osc", "tt", "startup_ms")
    figure, axes = new_figure()
    for name in ("i", "q"):
        axes.plot(time, 1e3 * (plot[f"v(iout_{name})"] - plot["v(vcm)"]), linewidth=0.5, label=f"IOUT_{name.upper()}")
    axes.plot(time, 300 * enable / enable.max(), color="grey", linewidth=0.8, label="EN (scaled)")
    axes.axvline(settled, color="black", linestyle=":", linewidth=0.8, label="90 % of final")
    axes.set(xlabel="time (ms)", ylabel="V(IOUT) - V(VCM) (mV)")
    axes.legend(loc="lower right", fontsize=8)
    save(figure, axes, path, f"Start-up from EN at tt, default code: {sources.main.netlists}\n"
                             f"({sources.stamp(sources.main)})")


def spectrum_png(sources, path):
    folder = sources.folder("osc", "tt")
    plot = read_raw(folder / "osc.raw", ("time", "v(iout_i)", "v(iout_q)", "v(vcm)"))
    time = plot["time"]
    stop = float(time[-1])
    # the osc bench's steady window: its last 1 ms
    start = stop - osc.STEADY_S
    figure, axes = new_figure()
    for name in ("i", "q"):
        try:
            freqs, amplitudes = spectrum(time, plot[f"v(iout_{name})"] - plot["v(vcm)"], start, stop, 1e-7)
        except MeasureError as error:
            raise DatasheetError(f"{folder / 'osc.raw'}: {error}") from None
        carrier = amplitudes.max()
        level = 20 * np.log10(np.maximum(amplitudes / carrier, 1e-9))
        thd = sources.value("osc", "tt", f"thd_{name}_pct")
        band = freqs <= 500e3
        axes.plot(freqs[band] / 1e3, level[band], linewidth=0.7, label=f"IOUT_{name.upper()}, THD {number(thd, 3)} %")
    axes.set(xlabel="frequency (kHz)", ylabel="level (dBc)", ylim=(-140, 5))
    axes.legend(loc="upper right", fontsize=8)
    save(figure, axes, path, f"Output spectrum at tt, last {1e3 * osc.STEADY_S:g} ms, Blackman-Harris: {sources.main.netlists}\n"
                             f"({sources.stamp(sources.main)})")


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no codes file: the model bench writes one at each corner")
    try:
        with open(path, newline="") as handle:
            rows = [(int(row["t2code"]), int(row["t3code"]), float(row["f_model_hz"]))
                    for row in csv.DictReader(handle)]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: garbled ({error})") from None
    if not rows:
        raise DatasheetError(f"{path}: no codes")
    return rows


def codes_png(sources, path):
    figure, axes = new_figure()
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, name in enumerate(sources.corner_names):
        rows = read_codes(sources.folder("model", name) / "codes.csv")
        trimmed = {figure: sources.value("trim", name, figure) for figure in ("t2code", "t3code", "f_khz")}
        colour = colours[index % len(colours)]
        for t2 in sorted({DEFAULT_T2, int(trimmed["t2code"])}):
            line = sorted((t3, hertz) for row_t2, t3, hertz in rows if row_t2 == t2)
            if not line:
                raise DatasheetError(f"{name}: the codes file has no T2 = {code(t2, 2)}")
            axes.plot([t3 for t3, _ in line], [hertz / 1e3 for _, hertz in line], color=colour,
                      linestyle="-" if t2 == DEFAULT_T2 else "--", linewidth=1,
                      label=f"{name}, T2 = {code(t2, 2)}")
        axes.plot(trimmed["t3code"], trimmed["f_khz"], "o", color=colour, markersize=5)
    axes.axhspan(TARGET_KHZ * (1 - LIMIT_PCT / 100), TARGET_KHZ * (1 + LIMIT_PCT / 100), color="grey", alpha=0.25)
    axes.set(xlabel="T3 code", ylabel="frequency (kHz)")
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    save(figure, axes, path, f"Frequency against T3 (model); dots: trimmed code timed on transistors\n"
                             f"({sources.stamp(sources.main)})")


def error_png(sources, path):
    errors, _ = read_parts(sources.folder("trim", "tt") / "parts.csv")
    rejected = int(np.sum(~np.isfinite(errors)))
    errors = errors[np.isfinite(errors)]
    if not errors.size:
        raise DatasheetError("the trim at tt rejected every Monte Carlo part")
    figure, axes = new_figure()
    top = max(1.2 * LIMIT_PCT, float(errors.max()) * 1.05)
    axes.hist(errors, bins=np.linspace(0, top, 49), color="tab:blue")
    axes.axvline(LIMIT_PCT, color="black", linestyle=":", linewidth=1, label="the specification's 1 %")
    axes.set(xlabel="|f - 50 kHz| after trim (%)", ylabel="parts")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.legend(loc="upper right", fontsize=8)
    save(figure, axes, path, f"Trimmed frequency error over {errors.size} Monte Carlo parts about tt, {rejected} "
                             f"rejected (model)\n"
                             f"({sources.stamp(sources.main)})")


def stage_png(sources, path):
    folder = sources.folder("stage", "tt")
    plot = read_raw(folder / "stage.raw", stage.VECTORS)
    time = plot["time"]
    frequency = sources.value("stage", "tt", "freq_khz") * 1e3
    tail = time >= time[-1] - 2 / frequency
    nmos, pmos, out_of_x = stage.currents(plot)
    figure, axes = new_figure()
    for name, current in (("XMNO", nmos), ("XMPO", pmos), ("out of X", out_of_x)):
        axes.plot(1e6 * (time[tail] - time[-1]), 1e6 * current[tail], label=name)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set(xlabel="time before the end of the run (us)", ylabel="current (uA)")
    axes.legend(loc="upper right", fontsize=8)
    run = sources.sims["stage"]
    save(figure, axes, path, f"Conveyor 1's output pair, steady oscillation at tt: {run.netlists}\n"
                             f"({sources.stamp(run)})")


PLOTS = {"startup": startup_png, "spectrum": spectrum_png, "codes": codes_png, "error": error_png,
         "stage": stage_png}
CAPTIONS = {
    "startup": "start-up from the EN edge at tt, default code, {source} (run {run})",
    "spectrum": "spectrum of IOUT_I and IOUT_Q at tt over the osc bench's last 1 ms, {source} (run {run})",
    "codes": "frequency against the T3 code at each corner, model; the dots are the trimmed codes timed on "
             "transistors, {source} (run {run})",
    "error": "trimmed frequency error over the Monte Carlo parts at tt, model (run {run})",
    "stage": "drain currents of conveyor 1's output pair and the current out of X at tt, {source} (run {run})",
}
PLOT_RUN = {"startup": "osc", "spectrum": "osc", "codes": "model", "error": "trim", "stage": "stage"}


def figure_line(sources, name, out):
    if name == "layout":
        if not (sources.root / LAYOUT_PNG).is_file():
            raise DatasheetError(f"{LAYOUT_PNG}: no layout picture: run `make layout-png`")
        return f"![the conveyor as drawn by its Magic script (`make layout-png`), layout](ccii_layout.png)"
    png = Path(out) / f"ds_{name}.png"
    PLOTS[name](sources, png)
    run = sources.run_of(PLOT_RUN[name])
    caption = CAPTIONS[name].format(source=run.netlists, run=run.label)
    return f"![{caption}]({png.name})"


# ---- the datasheet ----

def notice(sources):
    return (f"*Generated by `shuquad/datasheet.py` from runs {', '.join(run.label for run in sources.runs())} "
            f"below, on the tree at {sources.tree()}. Do not edit it by hand: edit its template, "
            f"`{TEMPLATE}`, and run `make datasheet`.*")


def sections(sources, out):
    fill = {
        "notice": lambda: notice(sources),
        "runs": lambda: runs_table(sources),
        "corners": lambda: corner_table(sources),
        "characteristics": lambda: characteristics(sources),
        "trim": lambda: trim_table(sources),
        "yield": lambda: yield_text(sources),
        "stage": lambda: stage_table(sources),
        "layout": lambda: layout_text(sources),
        "status": lambda: status_text(sources),
    }
    for name in list(PLOTS) + ["layout"]:
        fill[f"figure_{name}"] = (lambda name=name: figure_line(sources, name, out))
    return fill


def render(template_text, sources, out):
    """The template with every marker filled; the template's own leading comment is dropped."""
    fill = sections(sources, out)
    used, lines = set(), []
    for line in TEMPLATE_NOTE.sub("", template_text, count=1).splitlines():
        found = MARKER.match(line.strip())
        if not found:
            lines.append(line)
            continue
        name = found.group(1)
        if name not in fill:
            raise DatasheetError(f"the template has an unknown marker {name}")
        if name in used:
            raise DatasheetError(f"the template repeats the marker {name}")
        used.add(name)
        lines.append(fill[name]())
    missing = sorted(set(fill) - used)
    if missing:
        raise DatasheetError(f"the template lacks the markers {', '.join(missing)}")
    if not lines or not lines[0].startswith("*Generated by"):
        raise DatasheetError("the template must begin with the notice marker")
    return "\n".join(lines) + "\n"


def generate(root=".", run=None, ccii=None, sims=None, template=None, out=None):
    root = Path(root)
    template = Path(template or root / TEMPLATE)
    out = Path(out or root / "doc")
    if not template.is_file():
        raise DatasheetError(f"{template}: no template")
    sources = Sources(root, run, ccii, sims)

    # draw into a staging folder, so a failure leaves the datasheet and its plots as they were
    with tempfile.TemporaryDirectory() as staging:
        text = render(template.read_text(), sources, Path(staging))
        out.mkdir(parents=True, exist_ok=True)
        for png in sorted(Path(staging).glob("ds_*.png")):
            shutil.move(png, out / png.name)
            print(f"datasheet: wrote {out / png.name}", flush=True)
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {out / 'datasheet.md'} from {sources.tree()}", flush=True)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shuquad.datasheet",
                                     description="Write doc/datasheet.md and doc/ds_*.png from finished runs.")
    parser.add_argument("--run", help="the `signoff run signoff/shuquad.toml` folder (build/signoff/shuquad)")
    parser.add_argument("--ccii", help="the `signoff run signoff/ccii.toml` folder (build/signoff/ccii)")
    parser.add_argument("--sims", help="the stage and powerdown runs, BENCH/CORNER each (build/datasheet)")
    parser.add_argument("--out", help="folder of the datasheet and its plots (doc)")
    arguments = parser.parse_args(argv)
    try:
        generate(".", arguments.run, arguments.ccii, arguments.sims, None, arguments.out)
    except DatasheetError as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
