import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

LAYOUT = {
    "reports": {"5_route_drc.rpt": "flow_route_drc.rpt", "6_finish.rpt": "flow_finish.rpt"},
    "logs": {"5_2_route.json": "flow_route.json", "6_report.json": "flow_report.json"},
    "results": {"6_final.sdc": "flow_final.sdc"},
}


def make_work(tmp_path, **texts):
    """A work folder laid out as the flow leaves it, from the cases, with some files replaced or left out."""
    work = tmp_path / "work"
    for folder, files in LAYOUT.items():
        stage = work / folder / report.STAGE_PATH
        stage.mkdir(parents=True)
        for name, case in files.items():
            text = texts.get(name.replace(".", "_"), "")
            if text is None:
                continue
            if text:
                (stage / name).write_text(text)
            else:
                shutil.copy(os.path.join(CASES, case), stage / name)
    return str(work)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# known answers

def test_route_drc_entries_counted():
    assert report.route_drc_count(case("flow_route_drc.rpt")) == 3


def test_empty_route_drc_is_clean():
    assert report.route_drc_count("") == 0


def test_figures_of_a_run(tmp_path):
    found = report.figures(make_work(tmp_path))
    # three routing entries, one antenna net, two max cap
    assert found["violations"] == 6
    assert found["setup_slack_ns"] == pytest.approx(17.0575, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(-0.0423, abs=1e-6)


def test_printed_lines(tmp_path, capsys):
    assert report.main(["report.py", make_work(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6", "setup_slack_ns = 17.0575", "hold_slack_ns = -0.0423"]


# worst of repeated keys

@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_slack_either_order(first, second):
    metrics = report.read_metrics(
        f'{{"finish__timing__hold__ws": {first}, "finish__timing__hold__ws": {second}}}')
    assert report.worst_slack(metrics, "finish__timing__hold__ws") == -0.2


@pytest.mark.parametrize("first, second", [(0, 4), (4, 0)])
def test_worst_count_either_order(first, second):
    metrics = report.read_metrics(f'{{"nets": {first}, "nets": {second}}}')
    assert report.worst_count(metrics, "nets") == 4


# missing or garbled reports

@pytest.mark.parametrize("name", ["5_route_drc_rpt", "6_finish_rpt", "5_2_route_json", "6_report_json",
                                  "6_final_sdc"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(report.ReportError):
        report.figures(make_work(tmp_path, **{name: None}))


def test_missing_report_exits_nonzero(tmp_path, capsys):
    assert report.main(["report.py", make_work(tmp_path, **{"6_report_json": None})]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_route_drc_fails():
    with pytest.raises(report.ReportError):
        report.route_drc_count(case("flow_route_drc_garbled.rpt"))


def test_truncated_metrics_fail():
    with pytest.raises(report.ReportError):
        report.read_metrics(case("flow_report.json")[:200])


def test_missing_slack_fails():
    metrics = report.read_metrics('{"finish__timing__setup__ws": 1.5}')
    with pytest.raises(report.ReportError):
        report.worst_slack(metrics, "finish__timing__hold__ws")


@pytest.mark.parametrize("value", ['"1.5"', "null", "NaN", "1e+30"])
def test_odd_slack_fails(value):
    metrics = report.read_metrics(f'{{"finish__timing__hold__ws": {value}}}')
    with pytest.raises(report.ReportError):
        report.worst_slack(metrics, "finish__timing__hold__ws")


def test_fractional_count_fails():
    with pytest.raises(report.ReportError):
        report.worst_count(report.read_metrics('{"nets": 0.5}'), "nets")


def test_one_corner_fails(tmp_path):
    text = case("flow_finish.rpt").replace("Corner: slow\n", "")
    with pytest.raises(report.ReportError):
        report.figures(make_work(tmp_path, **{"6_finish_rpt": text}))


@pytest.mark.parametrize("old, new", [("-late 1.0500\n", "-late 1.0000\n"), ("set_timing_derate -early 0.9500\n", "")])
def test_wrong_derate_fails(tmp_path, old, new):
    text = case("flow_final.sdc").replace(old, new)
    with pytest.raises(report.ReportError):
        report.figures(make_work(tmp_path, **{"6_final_sdc": text}))
