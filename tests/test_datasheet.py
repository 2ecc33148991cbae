import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from shuquad import datasheet, stage
from shuquad.datasheet import DatasheetError
from shuquad.measure import MeasureError
from signals import grid, osc_plot, tone

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parent.parent
F0 = 50e3
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def write_raw(path, plot):
    """A binary ngspice raw file of one real plot, time first."""
    names = ["time"] + [name for name in plot if name != "time"]
    rows = np.column_stack([np.asarray(plot[name], float) for name in names])
    header = ["Title: synthetic", "Date: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + rows.astype("<f8").tobytes())


def stage_plot(quiescent=3e-6, nmos_peak=1.2e-6, pmos_peak=0.3e-6, release=50e-6, stop=2e-3, pmos_sign=1.0):
    """Output pair currents: quiescent under HOLD, then X sourcing (pmos_peak + nmos_peak) sin(w t)."""
    time = grid(stop)
    after = time >= release
    swing = np.where(after, np.sin(2 * np.pi * F0 * (time - release)), 0.0)
    nmos = quiescent - nmos_peak * swing
    pmos = quiescent + pmos_peak * swing
    return {"time": time, "v(hold)": np.where(after, 0.0, 1.8), "i(id_no)": nmos, "i(id_po)": pmos_sign * pmos,
            "i(id_noc)": nmos, "i(id_poc)": pmos_sign * pmos}


def git(root, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid",
                    "-c", "init.defaultBranch=main", *arguments], cwd=root, check=True, capture_output=True)


def unpack(text, root):
    """Files of the case: '=== PATH' starts one, the lines after it are its text."""
    path, lines = None, []
    for line in text.splitlines() + ["=== end"]:
        if line.startswith("=== "):
            if path is not None:
                target = root / path
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text("\n".join(lines) + ("\n" if lines else ""))
            path, lines = line[4:].strip(), []
        elif path is not None:
            lines.append(line)


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    unpack((CASES / "datasheet_run.txt").read_text(), root)

    # the run's inputs as the tree holds them, and a built file left out of the comparison
    report_path = root / "build/signoff/shuquad/report.json"
    report = json.loads(report_path.read_text())
    digest = hashlib.sha256((root / "benches/osc.sp").read_bytes()).hexdigest()
    report["inputs"] = {"benches/../benches/osc.sp": digest, "build/layout/ccii.gds": "0" * 64}
    report_path.write_text(json.dumps(report))

    # waveforms, codes and parts
    time = grid(3e-3)
    write_raw(root / "build/signoff/shuquad/spec/osc/tt/osc.raw",
              osc_plot(tone(time, F0, 0.2, harmonics=((2, 0.006, 0),)), tone(time, F0, 0.21, -90), time))
    write_raw(root / "build/datasheet/stage/tt/spec/stage/tt/stage.raw", stage_plot())
    for index, corner in enumerate(CORNERS):
        lines = ["t2code,t3code,t1code,f_model_hz"]
        for t2, scale in enumerate((0.80, 1.0, 1.17, 1.37)):
            for t3 in range(32):
                hertz = 50e3 * (0.76, 0.8, 1.0, 1.3)[index] / 0.8 * scale * np.sqrt(48 / (36 + t3))
                lines.append(f"{t2},{t3},5,{hertz:.2f}")
        (root / f"build/signoff/shuquad/spec/model/{corner}/codes.csv").write_text("\n".join(lines) + "\n")
    parts = ["t2code,t3code,t1code,error_pct,startup_ms,amp_mvpp,thd_pct"]
    parts += [f"1,12,5,{0.015 * part:.4f},0.3,{400 + 5 * part:.2f},0.6" for part in range(40)]
    (root / "build/signoff/shuquad/spec/trim/tt/parts.csv").write_text("\n".join(parts) + "\n")

    # the real template and a layout picture
    (root / "doc").mkdir(exist_ok=True)
    shutil.copy(PROJECT / "doc/datasheet_template.md", root / "doc/datasheet_template.md")
    shutil.copy(PROJECT / "doc/ccii_layout.png", root / "doc/ccii_layout.png")

    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "fake tree")
    return root


def head(root):
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()


def row(text, label, heading="## Electrical characteristics"):
    """The cells of the table row that starts with label, under heading."""
    part = text.split(heading, 1)[1].split("\n## ", 1)[0]
    lines = [line for line in part.splitlines() if line.startswith(f"| {label} |")]
    assert len(lines) == 1, f"no single row {label}"
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", lines[0])[1:-1]]


# ---- the datasheet ----

def test_datasheet_from_finished_runs(tree):
    text = datasheet.generate(tree)
    assert text == (tree / "doc/datasheet.md").read_text()
    assert text.startswith("*Generated by `shuquad/datasheet.py` from runs A, B, C, D")
    assert f"commit {head(tree)}." in text.splitlines()[0]
    assert "<!--" not in text

    # min, typical at tt, max, and the netlists of each run
    assert row(text, "Frequency, default code") == [
        "Frequency, default code", "38.50", "49.50", "65.80", "kHz",
        "untrimmed, T2 = 01, T3 = 01100, T1 = 101; 4 corners", "extracted conveyors, schematic blocks", "A"]
    assert row(text, "THD, IOUT_I")[1:4] == ["0.590", "0.620", "0.900"]
    assert "4 corners and 2 mismatch samples at tt" in row(text, "THD, IOUT_I")[5]
    assert row(text, "VDD-to-ZP3 transadmittance")[1:4] == ["0.010", "0.062", "0.114"]
    assert row(text, "Follower bandwidth, one conveyor")[6:] == ["extracted", "B"]
    assert row(text, "VDD pin current, powered down")[1:5] == ["4", "35", "120", "nA"]
    assert row(text, "VDD pin current, powered down")[6:] == ["extracted conveyors, schematic blocks", "D"]
    assert row(text, "VDD pin current, powered down")[5].endswith("; 4 corners only, not a maximum over the range")
    assert row(text, "Frequency drift over -40 to 85 C after one trim")[1:4] == ["", "2.83", ""]
    assert row(text, "Period jitter, rms")[6] == "model, an estimate from .noise"
    assert row(text, "QFG high-pass corner")[3] == "68.5"
    assert row(text, "Frequency error after trim")[5].startswith("\\|f - 50 kHz\\| at the trimmed code")

    # trim, yield, stage, layout, rows not met
    assert row(text, "ss_hot", "## Trim")[1:5] == ["00 10110 110", "49.83", "0.350", "455 / 470"]
    assert "| Parts meeting all four | 92.5 |" in text
    assert "spans 400.0 to 595.0 mVpp, with a mean of 497.5 mVpp" in text
    assert row(text, "ff_cold", "## Output stage")[1:] == ["2.91 / 2.89", "1.68", "4.39 / 1.42", "3.10 / 2.72", "11.4"]
    assert "Source: schematic, run C." in text
    assert "| Area | 14,841 um2 |" in text
    assert "| thd_i_stretch | at most 0.3 | 0.7 | % | missed on the schematic (stretch) |" in text
    assert "untrimmed frequency" not in text.split("## Rows not met")[1]


def test_plots_are_small_and_named(tree):
    datasheet.generate(tree)
    for name in ("startup", "spectrum", "codes", "error", "stage"):
        png = tree / f"doc/ds_{name}.png"
        data = png.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert (width, height) == (700, 450)
        assert len(data) < 80e3
    text = (tree / "doc/datasheet.md").read_text()
    assert "![start-up from the EN edge at tt, default code, extracted conveyors, schematic blocks (run A)]" \
           "(ds_startup.png)" in text
    assert "(ds_stage.png)" in text and "schematic (run C)" in text


def test_a_dirty_tree_is_said(tree):
    (tree / "signoff/shuquad.toml").write_text('include = "signoff/shuquad.limits.toml"\n# edited\n')
    first = datasheet.generate(tree).splitlines()[0]
    assert f"commit {head(tree)} with uncommitted changes in 1 file." in first


def test_own_outputs_leave_the_tree_clean(tree):
    datasheet.generate(tree)
    assert "uncommitted" not in datasheet.generate(tree).splitlines()[0]


@pytest.mark.parametrize("removed, says", [
    ("build/signoff/shuquad", "report.json: no report"),
    ("build/signoff/ccii", "report.json: no report"),
    ("build/signoff/shuquad/spec/trim", "no such bench folder"),
    ("build/signoff/shuquad/spec/osc/tt_sample_1", None),
    ("build/datasheet/stage/ss_cold", "make datasheet-runs"),
    ("build/datasheet/powerdown", "make datasheet-runs"),
    ("build/signoff/shuquad/spec/trim/tt/parts.csv", "no parts file"),
    ("build/signoff/shuquad/spec/model/ff_cold/codes.csv", "no codes file"),
    ("build/signoff/shuquad/spec/osc/tt/osc.raw", "no such raw file"),
    ("build/signoff/shuquad/netlists", "no netlists folder"),
    ("doc/ccii_layout.png", "make layout-png"),
])
def test_a_missing_run_or_file_fails(tree, removed, says, capsys):
    path = tree / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    if says is None:
        text = datasheet.generate(tree)
        assert "4 corners and 1 mismatch sample at tt" in row(text, "THD, IOUT_I")[5]
        return
    with pytest.raises(DatasheetError, match=says):
        datasheet.generate(tree)


def test_a_missing_figure_fails(tree):
    log = tree / "build/signoff/shuquad/spec/osc/ss_cold/post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("startup_ms")))
    with pytest.raises(DatasheetError, match="ss_cold: the osc bench printed no startup_ms"):
        datasheet.generate(tree)


def test_a_missing_figure_exits_non_zero(tree, monkeypatch, capsys):
    log = tree / "build/signoff/shuquad/spec/trim/tt/command.log"
    log.write_text(log.read_text().replace("yield_pct = 92.5", "trim: failed"))
    monkeypatch.chdir(tree)
    assert datasheet.main([]) == 1
    assert "printed no yield_pct" in capsys.readouterr().err
    assert not (tree / "doc/datasheet.md").exists()


def test_a_garbled_parts_file_fails(tree):
    (tree / "build/signoff/shuquad/spec/trim/tt/parts.csv").write_text("t2code,error_pct\n1,high\n")
    with pytest.raises(DatasheetError, match="parts.csv"):
        datasheet.generate(tree)


def test_a_run_on_other_inputs_fails(tree):
    (tree / "benches/osc.sp").write_text("* fake osc deck, changed after the run\n")
    with pytest.raises(DatasheetError, match=r"other inputs than the tree holds now \(benches/osc.sp\)"):
        datasheet.generate(tree)


def test_a_sim_bench_on_mixed_netlists_fails(tree):
    (tree / "build/datasheet/stage/ff_cold/netlists/ccii.schematic.spice").rename(
        tree / "build/datasheet/stage/ff_cold/netlists/ccii.spice")
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.generate(tree)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("<!-- generated: stage -->\n", ""), "lacks the markers stage"),
    (lambda text: text + "<!-- generated: stage -->\n", "repeats the marker stage"),
    (lambda text: text + "<!-- generated: colour -->\n", "unknown marker colour"),
    (lambda text: text.replace("<!-- generated: notice -->\n", "").replace("## Rows not met\n",
                                                                       "## Rows not met\n<!-- generated: notice -->\n"),
     "begin with the notice"),
])
def test_template_markers(tree, change, says):
    template = tree / "doc/datasheet_template.md"
    template.write_text(change(template.read_text()))
    with pytest.raises(DatasheetError, match=says):
        datasheet.generate(tree)


# ---- its parts ----

@pytest.mark.parametrize("value, text", [(49.5155, "49.52"), (-54.1427, "-54.14"), (0.0095575, "0.009558"),
                                         (140.684, "140.7"), (14840.98, "14841"), (0, "0")])
def test_number(value, text):
    assert datasheet.number(value) == text


def test_number_refuses_nan():
    with pytest.raises(DatasheetError):
        datasheet.number(float("nan"))


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    pairs = [("ss_hot", 38.5), ("tt", 49.5), ("ff_cold", 65.8), ("ss_cold", 41.0)][::order]
    assert datasheet.spread(pairs) == (38.5, 49.5, 65.8)
    assert datasheet.spread([("tt_sample_1", 3.0), ("tt_sample_2", 1.0)][::order]) == (1.0, 2.0, 3.0)


@pytest.mark.parametrize("files, kind", [
    (["ccii.spice", "bias.schematic.spice"], "extracted conveyors, schematic blocks"),
    (["ccii.schematic.spice", "bias.schematic.spice"], "schematic"),
    (["ccii.spice"], "extracted"),
    (["ccii.spice", "bias.spice", "lim.schematic.spice"], "extracted bias, ccii, schematic lim"),
])
def test_netlist_kind(tmp_path, files, kind):
    (tmp_path / "netlists").mkdir()
    for name in files:
        (tmp_path / "netlists" / name).write_text("")
    assert datasheet.netlist_kind(tmp_path) == kind


def test_read_logs_takes_name_equals_number(tmp_path):
    (tmp_path / "run.log").write_text("ugf1                =  5.329850e+06\npm1_deg = 7.45e+01\n"
                                      "xbench.xdut.a   1.25\nWarning: x = y\n")
    (tmp_path / "post.log").write_text("pm1_deg = 75\nosc: failed: reason\n")
    assert datasheet.read_logs(tmp_path) == {"ugf1": 5.32985e6, "pm1_deg": 75.0}


# ---- the output stage's figures ----

def test_stage_peaks_and_share():
    values, failure = stage.figures(stage_plot())
    assert failure is None
    assert values["hold_us"] == pytest.approx(50, abs=0.2)
    assert values["iq_n_ua"] == pytest.approx(3.0, rel=1e-3)
    assert values["iq_p_ua"] == pytest.approx(3.0, rel=1e-3)
    assert values["freq_khz"] == pytest.approx(50, rel=1e-3)
    assert values["ix_peak_ua"] == pytest.approx(1.5, rel=2e-3)
    assert values["in_peak_ua"] == pytest.approx(4.2, rel=2e-3)
    assert values["in_min_ua"] == pytest.approx(1.8, rel=2e-3)
    assert values["ip_peak_ua"] == pytest.approx(3.3, rel=2e-3)
    assert values["ip_min_ua"] == pytest.approx(2.7, rel=2e-3)
    assert values["share_p_pct"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("nmos_peak, pmos_peak, share", [(1.2e-6, 0.3e-6, 20), (0.3e-6, 1.2e-6, 80)])
def test_stage_share_follows_the_pmos(nmos_peak, pmos_peak, share):
    values, _ = stage.figures(stage_plot(nmos_peak=nmos_peak, pmos_peak=pmos_peak))
    assert values["share_p_pct"] == pytest.approx(share, abs=0.1)
    assert values["ix_peak_ua"] == pytest.approx(1.5, rel=2e-3)


def test_stage_refuses_a_swapped_pmos_sign():
    with pytest.raises(MeasureError, match="swapped sign"):
        stage.figures(stage_plot(pmos_sign=-1.0))


@pytest.mark.parametrize("vector", stage.VECTORS)
def test_stage_missing_vector_fails(vector):
    plot = stage_plot()
    del plot[vector]
    with pytest.raises(MeasureError, match="no vector"):
        stage.figures(plot)


def test_stage_needs_the_release():
    plot = stage_plot()
    plot["v(hold)"] = np.full_like(plot["time"], 1.8)
    with pytest.raises(MeasureError, match="HOLD never falls"):
        stage.figures(plot)


def test_stage_refuses_a_dying_oscillation():
    plot = stage_plot()
    decay = np.exp(-2000 * np.clip(plot["time"] - 50e-6, 0, None))
    for name in ("i(id_no)", "i(id_noc)", "i(id_po)", "i(id_poc)"):
        plot[name] = 3e-6 + (plot[name] - 3e-6) * decay
    with pytest.raises(MeasureError, match="no steady oscillation"):
        stage.figures(plot)


def test_stage_command_line(tmp_path, capsys):
    write_raw(tmp_path / "stage.raw", stage_plot())
    assert stage.main([str(tmp_path / "stage.raw")]) == 0
    assert "share_p_pct = 20" in capsys.readouterr().out
    assert stage.main([str(tmp_path / "missing.raw")]) == 1
