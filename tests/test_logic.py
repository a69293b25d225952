import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BENCH = ROOT / "benches/logic.py"
MAJORITY = "assign keep = (first_sample & second_sample) | (first_sample & d_sync) | (second_sample & d_sync);"
PULSE_LOAD = "if (trigger) pulse_left <= 2'b11;"
ONES_COUNT = "for (int k = 0; k < 7; k++) ones += 3'(d[k]);"


def run_bench(*arguments):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True, cwd=ROOT)


def figures(text):
    return {name: logic.figure(text, name) for name in ("failures", "unknown_outputs")}


# PARSER

def test_figure_reads_the_count():
    assert logic.figure("FAIL at 10 ps: x\nfailures = 12\n", "failures") == 12
    assert logic.figure("unknown_outputs = 0\nfailures = 3\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "failures: 3\n", "failures = x\n", "failures = -1\n",
                                  "failures = 1\nfailures = 0\n", "my_failures = 0\n"])
def test_figure_rejects_missing_or_garbled_lines(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


# BENCH

def test_design_passes():
    done = run_bench()
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}


def mutant_failures(tmp_path, name, original, replacement):
    source = (ROOT / "rtl" / name).read_text()
    assert source.count(original) == 1
    mutant = tmp_path / name
    mutant.write_text(source.replace(original, replacement))
    done = run_bench("--design", str(mutant))
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)["failures"]


def test_single_sample_vote_is_caught(tmp_path):
    assert mutant_failures(tmp_path, "dhalo_trim.sv", MAJORITY, "assign keep = d_sync;") > 0


def test_one_clock_pulse_is_caught(tmp_path):
    assert mutant_failures(tmp_path, "dhalo_overload.sv", PULSE_LOAD, "if (trigger) pulse_left <= 2'b01;") > 0


def test_encoder_without_bubble_correction_is_caught(tmp_path):
    highest_one = "for (int k = 0; k < 7; k++) if (d[k]) ones = 3'(k + 1);"
    assert mutant_failures(tmp_path, "dhalo_encoder.sv", ONES_COUNT, highest_one) > 0


def test_unknown_source_name_fails(tmp_path):
    stray = tmp_path / "absent.sv"
    stray.write_text("module absent;\nendmodule\n")
    done = run_bench("--design", str(stray))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_missing_design_fails(tmp_path):
    done = run_bench("--design", str(tmp_path / "dhalo_overload.sv"))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_broken_design_fails(tmp_path):
    broken = tmp_path / "dhalo_trim.sv"
    broken.write_text("module dhalo_trim(input logic clk;\nendmodule\n")
    done = run_bench("--design", str(broken))
    assert done.returncode != 0


# FLOW SCRIPT

flow_spec = importlib.util.spec_from_file_location("trim_flow", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(flow_spec)
flow_spec.loader.exec_module(flow)

ROUTE_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.1 ) - ( 10.5, 4.3 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net7
\tbbox = ( 3.0, 8.8 ) - ( 3.2, 9.0 ) on Layer Via1
"""


def test_route_violations_take_the_larger_count(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text(ROUTE_REPORT)
    log.write_text("[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 1.\n")
    assert flow.route_violations(report, log) == 2
    report.write_text("")
    assert flow.route_violations(report, log) == 1


def test_route_violations_need_both_files(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)
    log.write_text("routing finished\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_slack_lines_must_be_single():
    text = "worst setup 1.5e-09\nworst hold -2e-11\n"
    assert flow.number(r"(?m)^worst hold (\S+)$", text, "hold") == -2e-11
    with pytest.raises(flow.FlowError):
        flow.number(r"(?m)^worst setup (\S+)$", text + "worst setup 1e-9\n", "setup")
    with pytest.raises(flow.FlowError):
        flow.number(r"(?m)^worst removal (\S+)$", text, "removal")
