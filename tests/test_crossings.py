import math
import sys

import pytest

from shuquad import crossings

LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 501
f0                  =  4.999271e+04
vcm_hi              =  1.213400e+00 at=  2.200000e-04
 meas tran t_on when v(vcmt)=vtgt rise=1 failed!
t_settle_us = -5.05
r3_leak_na = 0.0019775
tx_echo = 
"""


def test_figures_read_meas_print_and_echo_lines():
    values = crossings.figures(LOG)
    assert values["f0"] == pytest.approx(49992.71)
    assert values["vcm_hi"] == pytest.approx(1.2134)
    assert values["t_settle_us"] == pytest.approx(-5.05)
    assert values["r3_leak_na"] == pytest.approx(0.0019775)
    assert "temp" not in values and "no" not in values


def test_failed_measure_and_empty_value_are_nan():
    values = crossings.figures(LOG)
    assert math.isnan(values["t_on"])
    assert math.isnan(values["tx_echo"])


def test_garbled_value_is_nan():
    assert math.isnan(crossings.figures("freq_khz = 4.9.8\n")["freq_khz"])


def test_verdict_of_a_run_that_went_through():
    stdout = ("osc ff_1v6_85c_low t1code=3.0: freq_khz=50.1, thd_i_pct=0.61 and 6 more\n"
              "row window_thd_i, met on the schematic: 0.61 % (at most 1) at ff_1v6_85c_low\n"
              "row window_amp_i, missed on the schematic: 287 mVpp (at least 300) at ff_1v6_85c_low\n"
              "Not a sign-off. Schematic of seq; runs in build/crossings/x/spec\n")
    ok, message, rows = crossings.verdict(stdout, "osc", "ff_1v6_85c_low")
    assert ok and message.startswith("freq_khz=50.1")
    assert rows["window_thd_i"][0] is True
    assert rows["window_amp_i"][0] is False


def test_verdict_of_a_failed_run():
    stdout = ("margin ss_1v6_m40c_low t2code=0.0 t3code=20.0: the measure f0, g0 found nothing, and other figures "
              "rest on it; see build/crossings/run.log\nNot a sign-off.\n")
    ok, message, _ = crossings.verdict(stdout, "margin", "ss_1v6_m40c_low")
    assert not ok and "found nothing" in message


def test_verdict_of_a_run_that_printed_nothing():
    ok, _, _ = crossings.verdict("seq tt_1v6_85c: no line 'name = number' was printed\n", "seq", "tt_1v6_85c")
    assert not ok


@pytest.mark.parametrize("stdout", ["", "Traceback (most recent call last):\n", "lim other_corner: a=1\n"])
def test_verdict_without_its_summary_fails(stdout):
    with pytest.raises(crossings.ParseError):
        crossings.verdict(stdout, "lim", "ff_1v6_85c_low")


def test_span_groups_neighbours():
    assert crossings.span([4, 0, 3, 2]) == "0, 2-4"
    assert crossings.span([5]) == "5"
    assert crossings.span([]) == "none"


def falling(top, step=0.013):
    asked = []

    def frequency(code):
        asked.append(code)
        return top * (1 - step * code)
    return frequency, asked


def test_nearest_code_picks_the_nearer_neighbour():
    # 57.6 kHz (1 - 0.013 c) is 50.11 kHz at 10 and 49.36 kHz at 11; 58.2 kHz gives 50.63 and 49.88 kHz
    frequency, asked = falling(top=57.6)
    assert crossings.nearest_code(frequency) == 10
    frequency, _ = falling(top=58.2)
    assert crossings.nearest_code(frequency) == 11
    assert len(set(asked)) <= 7


def test_nearest_code_stops_at_the_ends():
    frequency, _ = falling(top=40.0)
    assert crossings.nearest_code(frequency) == 0
    frequency, _ = falling(top=90.0)
    assert crossings.nearest_code(frequency) == 31


def window_run(ok=True, missed=()):
    rows = {row: (row not in missed, "") for row in crossings.WINDOW_ROWS}
    return crossings.Run("tt_1v6_85c", "osc", {"t1code": 3}, ok=ok, rows=rows)


def test_window_needs_every_row_and_a_run_that_went_through():
    assert crossings.in_window(window_run())
    assert not crossings.in_window(window_run(missed=("window_thd_q",)))
    assert not crossings.in_window(window_run(ok=False))
    run = window_run()
    del run.rows["window_startup"]
    assert not crossings.in_window(run)


def test_missing_signoff_is_a_failed_run(tmp_path):
    run = crossings.Runner(signoff=str(tmp_path / "nothing"), out=tmp_path).sim("tt_1v6_85c", "margin")
    assert not run.ok and "did not start" in run.message


FAKE = """import pathlib, sys
out = pathlib.Path(sys.argv[sys.argv.index("--out") + 1])
folder = out / "spec" / "margin" / "tt_1v6_85c_t2code_0.0"
folder.mkdir(parents=True)
folder.joinpath("run.log").write_text({log!r})
print({summary!r})
print("Not a sign-off.")
"""


def fake_signoff(tmp_path, log, summary):
    script = tmp_path / "fake.py"
    script.write_text(FAKE.format(log=log, summary=summary))
    wrapper = tmp_path / "signoff"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    wrapper.chmod(0o755)
    return crossings.Runner(signoff=str(wrapper), out=tmp_path / "out")


def test_runner_reads_the_run_log(tmp_path):
    runner = fake_signoff(tmp_path, "f_small_khz = 49.2\nexcess_pct = 3.1\n",
                          "margin tt_1v6_85c t2code=0.0: f_small_khz=49.2, excess_pct=3.1")
    run = runner.sim("tt_1v6_85c", "margin", {"t2code": 0})
    assert run.ok and run.value("f_small_khz") == pytest.approx(49.2)
    assert "--at=t2code=0" in run.command and "--schematic" in run.command


def test_runner_fails_a_margin_run_without_its_frequency(tmp_path):
    runner = fake_signoff(tmp_path, "excess_pct = 3.1\n", "margin tt_1v6_85c t2code=0.0: excess_pct=3.1")
    run = runner.sim("tt_1v6_85c", "margin", {"t2code": 0})
    assert not run.ok and "f_small_khz" in run.message


def test_records_make_the_tables(tmp_path, monkeypatch):
    monkeypatch.chdir(crossings.Path(__file__).resolve().parent.parent)
    runner = crossings.Runner(out=tmp_path)
    rows = {row: (True, "") for row in crossings.WINDOW_ROWS}
    good = {"freq_khz": 50.2, "phase_deg": 90.1, "thd_i_pct": 0.6, "thd_q_pct": 0.5, "amp_i_mvpp": 410.0,
            "amp_q_mvpp": 430.0, "power_uw": 120.0, "startup_ms": 0.4}
    runner.runs = [
        crossings.Run("tt_1v6_85c", "osc", {"t2code": 1, "t3code": 9, "t1code": 4}, True, "", good, rows),
        crossings.Run("tt_1v6_85c", "osc", {"t2code": 1, "t3code": 9, "t1code": 7}, False, "startup_ms withheld",
                      {"amp_i_mvpp": 12.0}),
        crossings.Run("tt_1v6_85c", "lim", {}, True, "", {"knee_mv_t2_01": 131.0, "ioff_na_t2_01": math.nan}),
    ]
    result = crossings.Crossing("tt_1v6_85c", {"t2code": 1, "t3code": 9, "f_small_khz": 49.83, "excess_pct": 4.15,
                                               "error_pct": -0.33}, "", [4], [runner.runs[1]])
    meta = {"date": "2026-12-25 06:00", "command": "make crossings", "commit": "a0f6405", "netlist": "schematic",
            "wall_min": "1", "cpu_min": "2", "runs": 3, "failed_runs": 1}
    crossings.write_records(runner, [result], meta, tmp_path)
    text = crossings.tables(tmp_path)
    assert "| tt_1v6_85c | 1 | 9 | 49.83 | -0.33 | 4.15 | 4 | 1 |  |" in text
    assert "| tt_1v6_85c | 1 | 9 | 4 | 50.2 | 90.1 | 0.6 | 0.5 | 410 | 430 | 0.4 | 120 | yes | ok |" in text
    assert "| 7 |" in text and "| withheld |" in text and "failed: startup_ms withheld" in text
    assert "| knee_mv_t2_01 | 131 |" in text and "| ioff_na_t2_01 | failed |" in text


def test_tables_without_records_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.tables(tmp_path)
