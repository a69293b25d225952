import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / name for name in
          ("dhalo_logic.sv", "dhalo_trim.sv", "dhalo_overload.sv", "dhalo_encoder.sv")]
TESTBENCHES = {
    "failures": ROOT / "rtl/tb_dhalo_logic.sv",
    "unknown_outputs": ROOT / "rtl/tb_dhalo_logic_reset.sv",
}


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S*)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def sources(replacements):
    """The design's sources, each given replacement taking the place of the source of its name."""
    chosen = {path.name: path for path in DESIGN}
    for path in replacements:
        if path.name not in chosen:
            raise BenchError(f"{path} replaces no design source (one of {', '.join(chosen)})")
        chosen[path.name] = path
    return list(chosen.values())


def simulate(testbench, design, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    for source in (*design, testbench):
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    top = testbench.stem
    image = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, design), str(testbench)],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on {testbench.name}:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"vvp failed on {testbench.name}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", type=Path, action="append", default=[],
                        help="a source that takes the place of the design's source of the same name")
    options = parser.parse_args(argv)

    figures = {}
    try:
        design = sources(options.design)
        with tempfile.TemporaryDirectory(prefix="logic_") as folder:
            for name, testbench in TESTBENCHES.items():
                output = simulate(testbench, design, Path(folder))
                figures[name] = figure(output, name)
                # Echo the log without its figure, which is printed once below.
                for line in output.splitlines():
                    if not re.match(r"\w+ = ", line):
                        print(line)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
