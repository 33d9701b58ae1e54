#!/usr/bin/env python3
"""Short benches at the crossings of the supply, temperature and passive ranges."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
BENCHES = ["bias", "startup", "mlsa", "hold", "leakage"]

# name, corner and the settings that move it off its locked point
CROSSINGS = [
    ("ss_cold_high", "slow", ["--at", "vdd=1.32"]),
    ("ff_hot_low", "fast", ["--at", "vdd=1.08"]),
    ("ff_cold_high", "fast", ["--at", "temp=-40"]),
    ("ss_hot_low", "slow", ["--at", "temp=85"]),
    ("tt_passives_wcs", "typical_rcwcs", []),
    ("tt_passives_bcs", "typical_rcbcs", []),
    ("ff_passives_typical", "fast_rc_typical", []),
    ("ff_passives_wcs", "fast_rc_wcs", []),
    ("ss_passives_typical", "slow_rc_typical", []),
    ("ss_passives_bcs", "slow_rc_bcs", []),
]


def run(out, bench, crossing):
    name, corner, extra = crossing
    folder = out / f"{bench}_{name}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra, "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(output)
    lines = output.splitlines()

    # a run without figures failed; one whose figures miss a row is a result
    figures = next((line.split(":", 1)[1].strip() for line in lines if line.startswith(f"{bench} ")), "")
    rows = [line for line in lines if line.startswith("row ")]
    if not figures or "gave no value" in figures:
        verdict = "failed"
    elif any(" missed" in row for row in rows):
        verdict = "row missed"
    else:
        verdict = "met"
    print(f"{bench} at {name}: {verdict}", flush=True)
    return bench, name, verdict, figures or (lines[-1] if lines else "no output"), rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # run every bench at every crossing
    jobs = [(bench, crossing) for bench in args.benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(out, *job), jobs))

    # write the table
    lines = ["| Bench | Crossing | Run | Figures | Rows |", "|---|---|---|---|---|"]
    for bench, name, verdict, figures, rows in results:
        judged = "; ".join(row[4:] for row in rows) or "none"
        lines.append(f"| {bench} | {name} | {verdict} | {figures} | {judged} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print(f"table in {out / 'table.md'}")
    return 1 if any(verdict == "failed" for _, _, verdict, _, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
