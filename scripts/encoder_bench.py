"""Priority encoder bench in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "prio_encoder.sv"
BENCHES = ROOT / "benches" / "encoder"
TESTS = {"prio_encoder_tb": "failures", "prio_encoder_reset_tb": "reset_failures"}


class BenchError(Exception):
    pass


def run(command, folder):
    print("+ " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR or build/encoder/sim)")
    args = parser.parse_args()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder" / "sim")
    folder.mkdir(parents=True, exist_ok=True)

    # compile and run each test, then check its figure
    figures = {}
    for top, name in TESTS.items():
        program = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-I", BENCHES, "-s", top, "-o", program,
             RTL, BENCHES / f"{top}.sv"], folder)
        output = run(["vvp", "-n", program], folder)
        figures[name] = figure(output, name)

    print("summary: " + ", ".join(f"{name} {value}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"encoder bench failed: {error}", file=sys.stderr)
        sys.exit(1)
