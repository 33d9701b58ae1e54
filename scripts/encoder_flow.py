"""Priority encoder through the stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "prio_encoder"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
MAX_CORES = 4
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "setup_slack_ns", "hold_slack_ns", "drc_markers", "antenna_violations", "violations",
           "area_um2", "core_width_um", "core_height_um", "die_width_um", "die_height_um")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no OpenROAD-flow-scripts with {PLATFORM} at {home}")
    return home


def make_command(home, work, cores):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}"]


def flow_variables(command, names):
    result = subprocess.run(command + ["-s"] + [f"print-{name}" for name in names],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    values = dict(re.findall(r"^(\w+): ?(.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow gave no value for {' '.join(missing) or 'its variables'}:\n{result.stdout}")
    return {name: values[name].strip() for name in names}


def run_logged(command, log, environment=None, progress=None):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment)
        for line in process.stdout:
            stream.write(line)
            if progress and re.match(progress, line):
                print(line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {process.returncode}; end of {log}:\n" + "\n".join(tail))


def read_figures(log):
    text = Path(log).read_text()
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = ({NUMBER})$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one line '{name} = X' in {log}, found {len(values)}")
        figures[name] = values[0]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="flow work folder (default: build/flow)")
    args = parser.parse_args()
    work = args.work.resolve()
    cores = max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing {tool} on this machine")
    home = flow_home()
    command = make_command(home, work, cores)

    # start from an empty run, so that no earlier result is read
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / "prio_encoder" / VARIANT, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # run synthesis to the final layout
    print(f"flow: {PLATFORM}, {cores} cores, work folder {work}", flush=True)
    start = time.monotonic()
    run_logged(command + ["finish"], work / "flow.log", progress=r"Running \S+, stage ")
    print(f"flow finished in {time.monotonic() - start:.0f} s on {cores} cores", flush=True)

    # time the routed design at both corners, then count markers and area
    names = ("RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES")
    environment = {**os.environ, **flow_variables(command, names), "ENCODER_SDC": str(DESIGN / "constraint.sdc")}
    log = work / "final_timing.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", str(cores), str(DESIGN / "final_timing.tcl")],
               log, environment)
    for name, value in read_figures(log).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"encoder flow failed: {error}", file=sys.stderr)
        sys.exit(1)
