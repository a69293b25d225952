import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RESULTS = WORK / "results/ihp-sg13g2/dhalo_logic/base"
REPORTS = WORK / "reports/ihp-sg13g2/dhalo_logic/base"
LOGS = WORK / "logs/ihp-sg13g2/dhalo_logic/base"
LIBRARIES = {
    "slow": FLOW_HOME / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def number(pattern, text, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise FlowError(f"found {len(found)} lines with {what}")
    return float(found[0])


def route_violations(report, log):
    """Violations left by the detailed router, from its DRC report and its own last count."""
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no count of violations")
    return max(listed, int(counts[-1]))


def run(command, log, environment):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{' '.join(map(str, command))} failed; see {log}")
    return log.read_text()


def main():
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    environment = dict(os.environ, WORK_HOME=str(WORK), NUM_CORES="2", FLOW_HOME=str(FLOW_HOME),
                       DESIGN_CONFIG=str(ROOT / "flow/config.mk"), PROJECT_ROOT=str(ROOT), TMPDIR="/tmp")
    run(["make", "-f", FLOW_HOME / "Makefile", "finish"], WORK / "flow.log", environment)

    # STA
    slacks, antennas = {}, []
    for corner, library in LIBRARIES.items():
        timing = dict(environment, RESULTS=str(RESULTS), CORNER_LIB=str(library),
                      LOGIC_SDC=str(ROOT / "flow/dhalo_logic.sdc"))
        log = run(["openroad", "-no_init", "-exit", "-threads", "1", ROOT / "flow/sta.tcl"],
                  WORK / f"sta_{corner}.log", timing)
        if re.search(r"(?m)^(\[(ERROR|WARNING) STA|Warning:)", log):
            raise FlowError(f"STA complained at the {corner} corner; see {WORK}/sta_{corner}.log")
        setup = number(r"(?m)^worst setup (\S+)$", log, "the worst setup slack")
        hold = number(r"(?m)^worst hold (\S+)$", log, "the worst hold slack")
        antennas.append(number(r"(?m)^antenna violations (\d+)$", log, "the antenna count"))
        slacks[corner] = min(setup, hold) * 1e9
        print(f"{corner} corner: setup slack {setup * 1e9:.3f} ns, hold slack {hold * 1e9:.3f} ns")

    violations = route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log") + int(max(antennas))
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
