import os
import subprocess
import sys
from pathlib import Path

import pytest

from jiatrimpa import flow
from jiatrimpa.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "flow" / "run.py"


def case(name):
    return CASES / f"flow_{name}.txt"


# final timing

def test_timing_known_answer():
    timing = flow.corner_timing(case("timing_slow"))
    assert timing.liberty.endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert timing.setup_ns == pytest.approx(77.3773)
    assert timing.hold_ns == pytest.approx(0.9992)
    assert timing.worst_ns == pytest.approx(0.9992)


def test_timing_worst_is_a_negative_setup():
    timing = flow.corner_timing(case("timing_setup_negative"))
    assert timing.worst_ns == pytest.approx(-0.4210)


def test_timing_worst_is_a_negative_hold():
    timing = flow.corner_timing(case("timing_hold_negative"))
    assert timing.worst_ns == pytest.approx(-0.0420)


@pytest.mark.parametrize("name, message", [
    ("timing_garbled", "not a number: '0.99g2'"),
    ("timing_no_hold", "no 'hold' section"),
    ("timing_unconstrained", "no path is constrained"),
    ("timing_swapped", "a max slack under 'hold'"),
    ("timing_check_setup", "unconstrained endpoints"),
    ("timing_unannotated", "unannotated driver _24_/X"),
    ("timing_no_parasitics", "no 'parasitics' section"),
    ("timing_missing", "no such report"),
])
def test_timing_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.corner_timing(case(name))


def test_timing_text_outside_a_section_fails(tmp_path):
    report = tmp_path / "final_slow.rpt"
    report.write_text("worst slack max 77.3773\n" + case("timing_slow").read_text())
    with pytest.raises(FlowError, match="outside any section"):
        flow.corner_timing(report)


# route

def test_route_known_answer_is_the_last_pass():
    assert flow.route_violations(case("route_metrics"), case("route_log")) == 2


def test_route_clean():
    assert flow.route_violations(case("route_metrics_clean"), case("route_log_clean")) == 0


@pytest.mark.parametrize("metrics, log, message", [
    ("route_metrics", "route_log_clean", "gives 2 violations, but the last pass"),
    ("route_metrics_clean", "route_log", "gives 0 violations, but the last pass"),
    ("route_metrics", "route_log_garbled", "not a count: '2O'"),
    ("route_metrics", "route_log_unfinished", "no 'Number of violations' line"),
    ("route_metrics_no_total", "route_log", "no 'detailedroute__route__drc_errors'"),
    ("route_metrics_missing", "route_log", "no such report"),
    ("route_log", "route_log", "not JSON"),
])
def test_route_fails(metrics, log, message):
    with pytest.raises(FlowError, match=message):
        flow.route_violations(case(metrics), case(log))


def test_route_metric_not_a_count_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": "0"}')
    with pytest.raises(FlowError, match="not a count: '0'"):
        flow.route_violations(metrics, case("route_log_clean"))


# derate

@pytest.mark.parametrize("name, expected", [
    ("sdc_derate", 5.0),
    ("sdc_early_smaller", 2.0),
    ("sdc_late_smaller", 3.0),
    ("sdc_typed", 4.0),
])
def test_derate_known_answer(name, expected):
    assert flow.derate_pct(case(name)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("sdc_no_derate", "no early and late"),
    ("sdc_late_only", "no early and late"),
    ("sdc_garbled", "not a number: '1.O500'"),
    ("sdc_missing", "no such report"),
])
def test_derate_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.derate_pct(case(name))


# Liberty of each corner

def test_liberty_known_answer():
    files = flow.flow_liberty(case("liberty_log"))
    assert Path(files["slow"]).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert Path(files["fast"]).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


@pytest.mark.parametrize("name, message", [
    ("liberty_log_one_corner", r"corners \['slow'\] loaded"),
    ("liberty_log_garbled", "unparsed: 'read_liberty -corner fast -lib"),
])
def test_liberty_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.flow_liberty(case(name))


def test_figure_lines():
    assert flow.figure_lines(0, 0.9992, -0.042, 5.0) == [
        "route_violations = 0",
        "slack_slow_ns = 0.9992",
        "slack_fast_ns = -0.0420",
        "derate_pct = 5",
    ]


# the script, with stand-ins for the tools

def stand_ins(folder, make_status):
    folder.mkdir()
    for tool in ("yosys", "openroad", "sta", "klayout"):
        (folder / tool).write_text("#!/bin/sh\nexit 0\n")
    (folder / "make").write_text(f"#!/bin/sh\necho 'make: stand-in for the flow'\nexit {make_status}\n")
    for tool in folder.iterdir():
        tool.chmod(0o755)
    return folder


def run_script(tmp_path, path, arguments=("build",)):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(PATH=path, FLOW_HOME=str(tmp_path / "orfs"), PDK_ROOT=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT), *(str(tmp_path / name) for name in arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)


def assert_no_figures(result):
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_missing_tool(tmp_path):
    tools = stand_ins(tmp_path / "tools", 0)
    (tools / "sta").unlink()
    result = run_script(tmp_path, str(tools))
    assert_no_figures(result)
    assert "not on PATH: sta" in result.stderr


def test_script_flow_error(tmp_path):
    tools = stand_ins(tmp_path / "tools", 2)
    result = run_script(tmp_path, f"{tools}:/usr/bin:/bin")
    assert_no_figures(result)
    assert "make exited with 2" in result.stderr


def test_script_flow_without_reports(tmp_path):
    tools = stand_ins(tmp_path / "tools", 0)
    result = run_script(tmp_path, f"{tools}:/usr/bin:/bin")
    assert_no_figures(result)
    assert "6_report.log: no such report" in result.stderr


def test_script_without_folder(tmp_path):
    tools = stand_ins(tmp_path / "tools", 0)
    result = run_script(tmp_path, str(tools), arguments=())
    assert_no_figures(result)
    assert "SIGNOFF_DIR" in result.stderr
