import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cpu_report  # noqa: E402


def write_run(top, path, log):
    folder = top.joinpath(*path.split("/"))
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def timed(seconds, kind="elapsed"):
    return f"No. of Data Rows : 100\nTotal {kind} time (seconds) = {seconds} \nNote: Simulation executed\n"


def test_sums_by_bench_and_corner(tmp_path):
    write_run(tmp_path, "dawpa/spec/staircase/tt", timed("600.5"))
    write_run(tmp_path, "dawpa/spec/staircase/ss_hot", timed("30"))
    write_run(tmp_path, "dawpa/spec/gain/tt_sample_10001", timed("20"))
    write_run(tmp_path, "dawpa/spec/gain/tt_sample_10002", timed("40"))
    write_run(tmp_path, "dawpa/faults/gain_copy/run/spec/gain/tt_sample_10001", timed("90", "CPU"))
    totals, kinds = cpu_report.collect(str(tmp_path))
    assert totals == {("", "staircase", "tt"): [1, 600.5], ("", "staircase", "ss_hot"): [1, 30.0],
                      ("", "gain", "tt"): [2, 60.0], ("gain_copy", "gain", "tt"): [1, 90.0]}
    assert kinds == {"elapsed", "CPU"}
    assert cpu_report.table(totals)[-1].split()[-2:] == ["5", "13.0"]


def test_last_total_counts(tmp_path):
    write_run(tmp_path, "spec/loop/tt", timed("5") + timed("12"))
    assert cpu_report.collect(str(tmp_path))[0] == {("", "loop", "tt"): [1, 12.0]}


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, "spec/staircase/tt", None)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(str(tmp_path))


def test_log_without_time_fails(tmp_path):
    write_run(tmp_path, "spec/staircase/tt", "No. of Data Rows : 100\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(str(tmp_path))


@pytest.mark.parametrize("number", ["1.2.3", "nan", "-4"])
def test_garbled_time_fails(tmp_path, number):
    write_run(tmp_path, "spec/staircase/tt", timed(number))
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(str(tmp_path))


def write_command(top, path, log):
    folder = top.joinpath(*path.split("/"))
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    return folder


def test_command_bench_counts_once(tmp_path):
    folder = write_command(tmp_path, "spec/model/ss_cold", "dnl_lsb = 0.1\n" + timed("150", "CPU"))
    inner = folder / "characterise"
    inner.mkdir()
    (inner / "run.sp").write_text("* deck\n")
    (inner / "run.log").write_text(timed("100", "CPU"))
    write_run(tmp_path, "spec/gain/tt", timed("60"))
    assert cpu_report.collect(str(tmp_path))[0] == {("", "model", "ss_cold"): [1, 150.0], ("", "gain", "tt"): [1, 60.0]}


def test_command_without_time_fails(tmp_path):
    write_command(tmp_path, "spec/flow/tt", "violations = 0\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(str(tmp_path))
