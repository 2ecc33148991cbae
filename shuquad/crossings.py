"""Block decks, trim search and T1 window at the crossings of the specification's ranges"""

import argparse
import contextlib
import csv
import datetime
import heapq
import math
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "crossings/shuquad.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
BLOCKS = ("bias", "ccii", "lim", "r1_array", "r2_array", "r3_array", "seq", "vcm_buf")
CORES = 2
TIMEOUT_S = 3600

# trim codes: T2 is coarse, T3 fine, and frequency falls as T3 rises
T2_CODES = (0, 1, 2, 3)
T3_CODES = 32
T3_DEFAULT = 12
T1_CODES = tuple(range(8))
TARGET_KHZ = 50.0
TRIM_TOLERANCE_PCT = 1.0

MARGIN_FIGURES = ("f_small_khz", "excess_pct")
OSC_FIGURES = ("freq_khz", "phase_deg", "thd_i_pct", "thd_q_pct", "amp_i_mvpp", "amp_q_mvpp", "power_uw", "startup_ms")
WINDOW_ROWS = ("window_startup", "window_amp_i", "window_amp_q", "window_thd_i", "window_thd_q")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_MEASURE = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I)
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
PAIRS = re.compile(r"^\w+=\S+?(, \w+=\S+?)*( and \d+ more)?$")


class ParseError(ValueError):
    """signoff's output does not say how a run went."""


# ---- reading signoff's output ----

def figures(text):
    """{name: value} of the 'name = number' lines of a log; a failed measure or a non-number is nan."""
    values = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            values[failed[1].lower()] = math.nan
            continue
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
    return values


def verdict(stdout, bench, corner):
    """(ok, message, {row: (met, text)}) from the lines that signoff sim prints for one run."""
    lines = stdout.splitlines()
    head = f"{bench} {corner}"
    summary = [line for line in lines if line == head or line.startswith(head + " ") or line.startswith(head + ":")]
    if len(summary) != 1 or ": " not in summary[0]:
        raise ParseError(f"signoff printed {len(summary)} summary lines for {head}")
    message = summary[0].split(": ", 1)[1].strip()
    ok = bool(PAIRS.match(message))
    rows = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            rows[match[1]] = (match[2].startswith("met"), match[3])
    return ok, message, rows


def span(codes):
    """Codes as runs of neighbours: [0, 2, 3, 4] reads 0, 2-4."""
    codes, parts = sorted(codes), []
    for code in codes:
        if parts and code == parts[-1][1] + 1:
            parts[-1][1] = code
        else:
            parts.append([code, code])
    return ", ".join(f"{low}" if low == high else f"{low}-{high}" for low, high in parts) or "none"


def nearest_code(frequency, codes=T3_CODES, target=TARGET_KHZ):
    """The code whose frequency is nearest target, for a frequency that falls as the code rises, by bisection."""
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle - 1
    candidates = [low, low + 1] if low + 1 < codes else [low]
    return min(candidates, key=lambda code: abs(frequency(code) - target))


# ---- running ----

@dataclass
class Run:
    crossing: str
    bench: str
    codes: dict
    ok: bool = False
    message: str = ""
    values: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    folder: str = ""
    command: str = ""

    def value(self, name):
        return self.values.get(name, math.nan)

    def label(self):
        codes = " ".join(f"{key}={value}" for key, value in self.codes.items())
        return codes or ("default code" if self.bench == "osc" else "")


class Slots:
    """At most count holders; a waiter with a lower priority number goes first, then the earliest."""

    def __init__(self, count):
        self.free, self.queue, self.ticket = count, [], 0
        self.changed = threading.Condition()

    @contextlib.contextmanager
    def hold(self, priority):
        with self.changed:
            self.ticket += 1
            mine = (priority, self.ticket)
            heapq.heappush(self.queue, mine)
            self.changed.wait_for(lambda: self.free > 0 and self.queue[0] == mine)
            heapq.heappop(self.queue)
            self.free -= 1
            self.changed.notify_all()
        try:
            yield
        finally:
            with self.changed:
                self.free += 1
                self.changed.notify_all()


class Runner:
    """signoff sim, at most cores runs at a time (CORES unless told), each with its own --out folder and one thread.

    Margin runs go first: they are short, and the T1 sweep of a crossing waits for its trim search.
    """

    def __init__(self, signoff="signoff", drawn=False, out=OUT, cores=CORES):
        self.signoff, self.drawn, self.out = signoff, drawn, out
        self.slots = Slots(cores)
        self.lock = threading.Lock()
        self.runs = []

    def sim(self, crossing, bench, codes=None):
        codes = dict(codes or {})
        name = "_".join([bench, *(f"{key}{value}" for key, value in codes.items())])
        folder = self.out / crossing / name
        command = [self.signoff, "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1",
                   "--out", str(folder), *(f"--at={key}={value}" for key, value in codes.items())]
        # block decks probe devices by name, which only the schematic keeps; the macro benches take the drawing
        command += [] if self.drawn and bench not in BLOCKS else ["--schematic"]
        run = Run(crossing, bench, codes, folder=str(folder), command=" ".join(command))
        with self.slots.hold(0 if bench == "margin" else 1):
            try:
                done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
                run.ok, run.message, run.rows = verdict(done.stdout, bench, crossing)
                if done.returncode != 0 and run.ok and all(met for met, _ in run.rows.values()):
                    run.ok, run.message = False, f"signoff exited with {done.returncode}: {done.stderr.strip()[-200:]}"
            except subprocess.TimeoutExpired:
                run.message = f"no answer after {TIMEOUT_S} s"
            except OSError as error:
                run.message = f"signoff did not start: {error}"
            except ParseError as error:
                run.message = f"{error}: {(done.stdout + done.stderr).strip()[-200:]}"
        for log in sorted(folder.glob(f"spec/{bench}/*/run.log")) + sorted(folder.glob(f"spec/{bench}/*/post.log")):
            run.values |= figures(log.read_text(errors="replace"))
        expected = {"margin": MARGIN_FIGURES, "osc": OSC_FIGURES[:-1]}.get(bench, ())
        if run.ok and (missing := [name for name in expected if math.isnan(run.value(name))]):
            run.ok, run.message = False, f"no value for {', '.join(missing)}"
        if run.ok and not run.values:
            run.ok, run.message = False, "no figure printed"
        with self.lock:
            self.runs.append(run)
            print(f"{' '.join(filter(None, (crossing, bench, run.label())))}: {'ok' if run.ok else 'FAILED'}, "
                  f"{run.message[:160]}", flush=True)
        return run


@dataclass
class Crossing:
    name: str
    trim: dict = field(default_factory=dict)
    trim_note: str = ""
    window: list = field(default_factory=list)
    failed: list = field(default_factory=list)


def search(runner, crossing):
    """T2 whose frequency at the default T3 is nearest 50 kHz, then T3 by bisection; the next T2 if that misses 1 %."""
    coarse = {t2: runner.sim(crossing, "margin", {"t2code": t2, "t3code": T3_DEFAULT}) for t2 in T2_CODES}
    usable = [t2 for t2, run in coarse.items() if run.ok]
    ranked = sorted(usable, key=lambda t2: abs(coarse[t2].value("f_small_khz") - TARGET_KHZ))
    best = None
    for t2 in ranked:
        probes = {T3_DEFAULT: coarse[t2]}

        def frequency(t3):
            if t3 not in probes:
                probes[t3] = runner.sim(crossing, "margin", {"t2code": t2, "t3code": t3})
            if not probes[t3].ok:
                raise ParseError(f"margin failed at T2 = {t2}, T3 = {t3}")
            return probes[t3].value("f_small_khz")

        try:
            t3 = nearest_code(frequency)
        except ParseError as error:
            return best, str(error)
        error_pct = 100 * (frequency(t3) / TARGET_KHZ - 1)
        found = {"t2code": t2, "t3code": t3, "f_small_khz": frequency(t3),
                 "excess_pct": probes[t3].value("excess_pct"), "error_pct": error_pct}
        if best is None or abs(error_pct) < abs(best["error_pct"]):
            best = found
        if abs(error_pct) <= TRIM_TOLERANCE_PCT:
            return best, ""
    if best is None:
        return None, "no margin run at the default T3 gave a frequency"
    return best, f"no code within {TRIM_TOLERANCE_PCT:g} % of {TARGET_KHZ:g} kHz"


def in_window(run):
    """A run that went through and met every window row."""
    return run.ok and all(run.rows.get(row, (False,))[0] for row in WINDOW_ROWS)


def run_crossing(runner, name):
    result = Crossing(name)
    with ThreadPoolExecutor(CORES) as pool:
        pending = [pool.submit(runner.sim, name, bench) for bench in BLOCKS + ("osc",)]
        result.trim, result.trim_note = search(runner, name)
        if result.trim:
            codes = {"t2code": result.trim["t2code"], "t3code": result.trim["t3code"]}
            pending += [pool.submit(runner.sim, name, "osc", codes | {"t1code": t1}) for t1 in T1_CODES]
        runs = [job.result() for job in pending]
    result.window = [run.codes["t1code"] for run in runs if "t1code" in run.codes and in_window(run)]
    result.failed = [run for run in runs if not run.ok]
    return result


def corners(config=CONFIG):
    return {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text())["corner"]}


# ---- records ----

def write_records(runner, results, meta, out=OUT):
    out.mkdir(parents=True, exist_ok=True)
    order = {name: index for index, name in enumerate(corners())}
    runs = sorted(runner.runs, key=lambda run: (order.get(run.crossing, 99), run.bench, sorted(run.codes.items())))
    with open(out / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "bench", "t2code", "t3code", "t1code", "status", "figure", "value", "message", "folder"])
        for run in runs:
            codes = [run.codes.get(key, "") for key in ("t2code", "t3code", "t1code")]
            status = "ok" if run.ok else "failed"
            for name, value in run.values.items() or [("", math.nan)]:
                table.writerow([run.crossing, run.bench, *codes, status, name, f"{value:.6g}", run.message, run.folder])
    with open(out / "rows.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "bench", "t2code", "t3code", "t1code", "row", "met", "text"])
        for run in runs:
            codes = [run.codes.get(key, "") for key in ("t2code", "t3code", "t1code")]
            for row, (met, text) in run.rows.items():
                table.writerow([run.crossing, run.bench, *codes, row, "met" if met else "missed", text])
    with open(out / "windows.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "t2code", "t3code", "f_small_khz", "error_pct", "excess_pct", "t1_window", "width",
                        "trim_note", "failed_runs"])
        for result in sorted(results, key=lambda one: order.get(one.name, 99)):
            trim = result.trim or {}
            table.writerow([result.name, trim.get("t2code", ""), trim.get("t3code", ""),
                            f"{trim.get('f_small_khz', math.nan):.5g}", f"{trim.get('error_pct', math.nan):.3g}",
                            f"{trim.get('excess_pct', math.nan):.4g}", span(result.window) if result.trim else "",
                            len(result.window), result.trim_note, len(result.failed)])
    with open(out / "meta.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([("key", "value"), *meta.items()])


def print_table(results, runner):
    print(f"\n{'crossing':<18} {'T2':>2} {'T3':>3} {'f_small kHz':>11} {'T1 window':<12} failed block and osc runs")
    for result in results:
        trim = result.trim or {}
        print(f"{result.name:<18} {trim.get('t2code', '-'):>2} {trim.get('t3code', '-'):>3} "
              f"{trim.get('f_small_khz', math.nan):>11.3f} {span(result.window) if trim else 'no trim':<12} "
              f"{len(result.failed)} {result.trim_note}")
    print(f"\n{'crossing':<18} {'T1':>2} {'kHz':>7} {'deg':>6} {'THD I %':>7} {'THD Q %':>7} {'I mVpp':>7} "
          f"{'Q mVpp':>7} {'start ms':>8}  status")
    for run in sorted((run for run in runner.runs if run.bench == "osc"),
                      key=lambda run: (run.crossing, run.codes.get("t1code", -1))):
        numbers = [run.value(name) for name in OSC_FIGURES if name != "power_uw"]
        print(f"{run.crossing:<18} {run.codes.get('t1code', 'd'):>2} " + " ".join(
            f"{number:>{width}.{digits}f}" for number, width, digits in
            zip(numbers, (7, 6, 7, 7, 7, 7, 8), (3, 2, 2, 2, 0, 0, 2))) + f"  {'ok' if run.ok else 'FAILED'}")


def git_state():
    try:
        commit = subprocess.run(["git", "--no-optional-locks", "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + " with uncommitted changes" * bool(changed)


def run(args):
    chosen = list(corners())
    if args.corner:
        unknown = set(args.corner.split(",")) - set(chosen)
        if unknown:
            print(f"no crossing named {', '.join(sorted(unknown))}; there are {', '.join(chosen)}", file=sys.stderr)
            return 2
        chosen = [name for name in chosen if name in args.corner.split(",")]
    runner = Runner(args.signoff, args.drawn, cores=args.jobs)
    start, started = time.time(), datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    print(f"crossings: {', '.join(chosen)}; {args.jobs} runs at a time, results in {OUT}/", flush=True)
    with ThreadPoolExecutor(len(chosen)) as pool:
        results = list(pool.map(lambda name: run_crossing(runner, name), chosen))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    meta = {"date": started, "command": "make crossings" if not args.corner else f"python3 -m shuquad.crossings run --corner {args.corner}",
            "commit": git_state(), "netlist": "extracted where drawn" if args.drawn else "schematic",
            "jobs": args.jobs, "wall_min": f"{(time.time() - start) / 60:.1f}", "cpu_min": f"{(usage.ru_utime + usage.ru_stime) / 60:.1f}",
            "runs": len(runner.runs), "failed_runs": sum(not one.ok for one in runner.runs)}
    write_records(runner, results, meta)
    print_table(results, runner)
    print(f"\n{meta['runs']} runs, {meta['failed_runs']} failed; {meta['wall_min']} min wall, {meta['cpu_min']} min CPU; "
          f"records in {OUT}/")
    return 1 if any(result.failed or not result.trim or result.trim_note for result in results) else 0


# ---- the document's tables ----

START = "<!-- tables from build/crossings, written by python3 -m shuquad.crossings doc -->"
END = "<!-- end of tables -->"


def number(text, digits=4):
    try:
        value = float(text)
    except ValueError:
        return text
    return "failed" if math.isnan(value) else f"{value:.{digits}g}"


def short(message):
    """signoff's message without the log it points to, fit for a table cell."""
    message = re.sub(r"; see \S+$", "", message).replace("the post of bench osc exited with 1: osc: failed: ", "")
    return message.replace("|", "/")


def read_csv(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist: run make crossings first")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def tables(out=OUT):
    """Markdown of the records: run, summary, every osc and margin run, then each block deck."""
    if not (out / "meta.csv").is_file():
        raise FileNotFoundError(f"{out / 'meta.csv'} does not exist: run make crossings first")
    with open(out / "meta.csv", newline="") as stream:
        meta = dict(row for row in csv.reader(stream) if row != ["key", "value"])
    figures_rows, rows, windows = read_csv(out / "figures.csv"), read_csv(out / "rows.csv"), read_csv(out / "windows.csv")
    names = [one["crossing"] for one in windows]
    netlist = ("Every figure is from the schematic, with estimated wire loads." if meta["netlist"] == "schematic"
               else "The macro benches ran with the drawn blocks extracted; the block decks and the other blocks ran as "
                    "schematics with estimated wire loads.")
    lines = [f"Run of {meta['date']}, `{meta['command']}` on commit {meta['commit']}: {meta['runs']} runs, "
             f"{meta['failed_runs']} of them failed, {meta['wall_min']} min wall and {meta['cpu_min']} min CPU, "
             f"{meta.get('jobs', CORES)} runs at a time. {netlist}", ""]

    # summary
    lines += ["### T1 window at the trimmed code", "",
              "| crossing | T2 | T3 | f_small (kHz) | error (%) | excess (%) | T1 window | failed block and osc runs | note |",
              "|---|---|---|---|---|---|---|---|---|"]
    for one in windows:
        lines.append(f"| {one['crossing']} | {one['t2code']} | {one['t3code']} | {number(one['f_small_khz'], 5)} | "
                     f"{number(one['error_pct'], 2)} | {number(one['excess_pct'], 3)} | {one['t1_window'] or 'none'} | "
                     f"{one['failed_runs']} | {one['trim_note']} |")

    # osc runs
    runs = {}
    for row in figures_rows:
        key = (row["crossing"], row["bench"], row["t2code"], row["t3code"], row["t1code"])
        entry = runs.setdefault(key, {"status": row["status"], "message": row["message"], "values": {}})
        if row["figure"]:
            entry["values"][row["figure"]] = row["value"]
    verdicts = {}
    for row in rows:
        key = (row["crossing"], row["bench"], row["t2code"], row["t3code"], row["t1code"])
        verdicts.setdefault(key, []).append(row["met"] == "met")
    lines += ["", "### osc runs", "",
              "`signoff sim crossings/shuquad.toml osc --corner CROSSING --samples 0 -j 1 --schematic` with "
              "`--at t2code=T2 --at t3code=T3 --at t1code=T1` for the trimmed code, or no `--at` for the fixture's "
              "default code. A code is in the window when its run meets the five window rows.", "",
              "| crossing | T2 | T3 | T1 | freq (kHz) | phase (deg) | THD I (%) | THD Q (%) | I (mVpp) | Q (mVpp) | "
              "start-up (ms) | power (uW) | in window | status |", "|---" * 14 + "|"]
    for name in names:
        for key in sorted((key for key in runs if key[0] == name and key[1] == "osc"),
                          key=lambda key: (key[4] != "", int(key[4] or 0))):
            entry, values = runs[key], runs[key]["values"]
            cells = [number(values.get(figure, "")) if figure in values else "" for figure in OSC_FIGURES[:-2]]
            cells += [number(values.get("startup_ms", "")) if "startup_ms" in values else "withheld",
                      number(values.get("power_uw", ""))]
            inside = "yes" if key[4] and entry["status"] == "ok" and len(verdicts.get(key, [])) == len(WINDOW_ROWS) \
                and all(verdicts[key]) else "no" if key[4] else ""
            status = "ok" if entry["status"] == "ok" else f"failed: {short(entry['message'])}"
            codes = " | ".join(key[2:]) if key[4] else "default | | "
            lines.append(f"| {name} | {codes} | " + " | ".join(cells)
                         + f" | {inside} | {status} |")

    # margin runs
    lines += ["", "### Trim search", "",
              "`signoff sim crossings/shuquad.toml margin --corner CROSSING --samples 0 -j 1 --schematic "
              "--at t2code=T2 --at t3code=T3`, by code.", "",
              "| crossing | T2 | T3 | f_small (kHz) | excess (%) | status |", "|---|---|---|---|---|---|"]
    for name in names:
        for key in [key for key in runs if key[0] == name and key[1] == "margin"]:
            entry, values = runs[key], runs[key]["values"]
            status = "ok" if entry["status"] == "ok" else f"failed: {short(entry['message'])}"
            lines.append(f"| {name} | {key[2]} | {key[3]} | {number(values.get('f_small_khz', ''), 5)} | "
                         f"{number(values.get('excess_pct', ''), 3)} | {status} |")

    # block decks, a table each with the crossings as columns
    for bench in BLOCKS:
        present = [name for name in names if (name, bench, "", "", "") in runs]
        if not present:
            continue
        lines += ["", f"### {bench}", "",
                  f"`signoff sim crossings/shuquad.toml {bench} --corner CROSSING --samples 0 -j 1 --schematic`, "
                  "deck benches/unit/" + bench + ".sp.", "",
                  "| figure | " + " | ".join(present) + " |", "|---" * (len(present) + 1) + "|"]
        entries = [runs[(name, bench, "", "", "")] for name in present]
        failed = [f"{name}: {short(entry['message'])}" for name, entry in zip(present, entries) if entry["status"] != "ok"]
        order = list(dict.fromkeys(figure for entry in entries for figure in entry["values"]))
        for figure in order:
            lines.append(f"| {figure} | " + " | ".join(number(entry["values"][figure]) if figure in entry["values"]
                                                         else "" for entry in entries) + " |")
        judged = [row for row in rows if row["bench"] == bench]
        missed = [f"{row['row']} at {row['crossing']} ({row['text']})" for row in judged if row["met"] != "met"]
        if judged:
            lines += ["", "Rows: " + ("; ".join(missed) + " missed." if missed else "every row met.")]
        if failed:
            lines += ["", "Failed runs: " + "; ".join(failed) + "."]
    return "\n".join(lines) + "\n"


def doc(args):
    text = DOC.read_text()
    if START not in text or END not in text:
        print(f"{DOC} has no markers {START} and {END}", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    try:
        body = tables()
    except (FileNotFoundError, KeyError) as error:
        print(f"crossings doc: {error}", file=sys.stderr)
        return 1
    DOC.write_text(f"{head}{START}\n\n{body}\n{END}{tail}")
    print(f"crossings doc: tables of {OUT}/ written into {DOC}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shuquad.crossings")
    commands = parser.add_subparsers(dest="action", required=True)
    running = commands.add_parser("run", help="every bench at every crossing, two runs at a time")
    running.add_argument("--corner", help="these crossings only, with commas between them")
    running.add_argument("--drawn", action="store_true", help="drawn blocks extracted, not their schematics")
    running.add_argument("--signoff", default="signoff")
    running.add_argument("--jobs", type=int, default=CORES, help=f"runs at a time, one core each (default {CORES})")
    commands.add_parser("doc", help="rewrite the tables of doc/crossings.md from build/crossings")
    args = parser.parse_args(argv)
    return run(args) if args.action == "run" else doc(args)


if __name__ == "__main__":
    sys.exit(main())
