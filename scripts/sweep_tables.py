#!/usr/bin/env python3
# Device sizing tables

import argparse
import csv
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNER_LIB = NGSPICE_DIR / "models" / "cornerMOSlv.lib"
OSDI_FILES = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CORNERS = {
    "typical": ("mos_tt", 1.2, 25),
    "slow": ("mos_ss", 1.08, -40),
    "fast": ("mos_ff", 1.32, 85),
    "sf": ("mos_sf", 1.08, -40),
    "fs": ("mos_fs", 1.08, 85),
}

DEVICES = ["nmos", "pmos"]
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0]
SUMMARY_LENGTHS = [0.13, 0.5, 1.0, 2.0]
VGS_STEP = 0.01
VDS_LINEAR = 0.05

# Constant-current threshold, 100 nA * W/L
VT_CURRENT = 100e-9

INVERTER_WN = [0.3, 0.6, 1.2]
LOAD_FF = [5, 20, 50, 100]

RON_VDS = 0.05

DRAIN_COUNT = 16
DRAIN_W = 0.3
RAMP_CURRENT = 10e-6
RAMP_RISE = 10e-12

MAX_JOBS = 4

print_lock = threading.Lock()


def report(message):
    with print_lock:
        print(message, flush=True)


def timed(label, corner, function, *arguments):
    report(f"sweeping {label} at {corner} ...")
    started = time.time()
    result = function(corner, *arguments)
    report(f"finished {label} at {corner} in {time.time() - started:.1f} s")
    return result


def spice_number(value):
    return f"{value:.6g}"


def model_name(device):
    return f"sg13_lv_{device}"


# Operating-point values sit on the inner PSP instance (n.xm0.nsg13_lv_nmos), not on the
# subcircuit call, and must be named in a save before the analysis runs.
def op_vector(instance, device, name):
    return f"@n.{instance}.n{model_name(device)}[{name}]"


def deck_header(title, corner, transient=False):
    section, vdd, temp = CORNERS[corner]
    lines = [
        title,
        f".lib {CORNER_LIB} {section}",
        f".temp {temp}",
    ]
    if transient:
        # The SG13G2 MOS models can stop with 'timestep too small' under trapezoidal
        # integration, so every transient uses gear with a tighter reltol.
        lines.append(".option method=gear reltol=1e-4")
    return lines


def write_spiceinit(folder):
    lines = [f"osdi {NGSPICE_DIR / 'osdi' / name}" for name in OSDI_FILES]
    lines += ["set ng_nomodcheck", "set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, lines, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")

    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)

    missing = [name for name in outputs if not (folder / name).is_file()]
    if result.returncode != 0 or missing:
        tail = (folder / "deck.log").read_text().splitlines()[-20:]
        raise RuntimeError(f"ngspice failed in {folder} (missing {missing})\n" + "\n".join(tail))


def load_columns(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return data.T


def crossing(times, values, level, rising, after):
    above = values > level
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if above[index] != above[index - 1] and above[index] == rising:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = times[index - 1], times[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return float("nan")


def threshold(vgs, current, target):
    below = np.nonzero(current < target)[0]
    if len(below) == 0 or below[-1] == len(current) - 1:
        return float("nan")
    index = below[-1]
    log0, log1 = np.log(current[index]), np.log(current[index + 1])
    return vgs[index] + (np.log(target) - log0) * (vgs[index + 1] - vgs[index]) / (log1 - log0)


# Device sweeps

def sweep_device(corner, device, folder):
    section, vdd, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    lines = deck_header(f"* {model_name(device)} gm/ID sweep, {corner} corner", corner)

    # PMOS runs with source and body at ground and negative gate and drain voltages
    lines += [f"vd d 0 {spice_number(sign * vdd / 2)}", "vg g 0 0"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 {model_name(device)} w=1u l={length}u")

    op_names = ["gm", "gds", "cgg", "cgsol", "cgdol"]
    saved = ["all"]
    for index in range(len(LENGTHS)):
        saved += [op_vector(f"xm{index}", device, name) for name in op_names]

    gate_stop = spice_number(sign * vdd)
    gate_step = spice_number(sign * VGS_STEP)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved)]

    # Sweep gate at half supply
    lines.append(f"dc vg 0 {gate_stop} {gate_step}")
    for index in range(len(LENGTHS)):
        vectors = [f"i(vd{index})"] + [op_vector(f"xm{index}", device, name) for name in op_names]
        lines.append(f"wrdata half_{index}.dat " + " ".join(vectors))

    # Sweep gate at low drain voltage
    lines.append(f"alter vd dc={spice_number(sign * VDS_LINEAR)}")
    lines.append(f"dc vg 0 {gate_stop} {gate_step}")
    lines.append("wrdata linear.dat " + " ".join(f"i(vd{index})" for index in range(len(LENGTHS))))

    # Take off and on currents at full supply
    lines.append(f"alter vd dc={gate_stop}")
    lines.append(f"dc vg 0 {gate_stop} {gate_stop}")
    lines.append("wrdata full.dat " + " ".join(f"i(vd{index})" for index in range(len(LENGTHS))))
    lines += ["quit", ".endc"]

    outputs = [f"half_{index}.dat" for index in range(len(LENGTHS))] + ["linear.dat", "full.dat"]
    run_deck(folder, lines, outputs)

    rows = []
    thresholds = []
    linear = load_columns(folder / "linear.dat")
    full = load_columns(folder / "full.dat")
    for index, length in enumerate(LENGTHS):
        columns = load_columns(folder / f"half_{index}.dat")
        vgs = np.round(np.abs(columns[0]), 4)
        current = np.abs(columns[1])
        gm, gds = np.abs(columns[2]), np.abs(columns[3])

        # Add the overlap terms, because the PSP cgg output is intrinsic only
        cgg = columns[4] + columns[5] + columns[6]

        for point in range(len(vgs)):
            rows.append([corner, device, length, f"{vgs[point]:.2f}", f"{current[point]:.5e}",
                         f"{gm[point] / current[point]:.5g}", f"{gds[point]:.5e}", f"{cgg[point]:.5e}"])

        target = VT_CURRENT / length
        thresholds.append({
            "corner": corner,
            "device": device,
            "l_um": length,
            "vt_lin": threshold(np.abs(linear[0]), np.abs(linear[1 + index]), target),
            "vt_sat": threshold(vgs, current, target),
            "ion_per_um": abs(full[1 + index][-1]),
            "ioff_per_um": abs(full[1 + index][0]),
        })
    return rows, thresholds


# Linear-region resistance

def sweep_ron(corner, folder):
    section, vdd, temp = CORNERS[corner]
    lines = deck_header(f"* NMOS on-resistance, {corner} corner", corner)
    lines += [
        f"vgate g 0 {spice_number(vdd)}",
        f"vsingle single 0 {RON_VDS}",
        f"vstack stack 0 {RON_VDS}",
        f"xsingle single g 0 0 {model_name('nmos')} w=1u l=0.13u",
        f"xtop stack g middle 0 {model_name('nmos')} w=1u l=0.13u",
        f"xbottom middle g 0 0 {model_name('nmos')} w=1u l=0.13u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata ron.dat i(vsingle) i(vstack)",
        "quit",
        ".endc",
    ]
    run_deck(folder, lines, ["ron.dat"])
    columns = load_columns(folder / "ron.dat")
    single, stack = abs(columns[-2][0]), abs(columns[-1][0])
    return {"single": RON_VDS / single, "stack": RON_VDS / stack}


# Inverter delay

def inverter_subcircuit():
    return [
        ".subckt inverter in out vdd wn=0.3u",
        f"xn out in 0 0 {model_name('nmos')} w={{wn}} l=0.13u",
        f"xp out in vdd vdd {model_name('pmos')} w={{2*wn}} l=0.13u",
        ".ends",
    ]


def inverter(name, node_in, node_out, wn):
    return f"x{name} {node_in} {node_out} vdd inverter wn={wn}u"


def fanout(node, wn, count):
    return [inverter(f"{node}_load{copy}", node, f"{node}_load{copy}", wn) for copy in range(count)]


def front_end(prefix, wn):
    # Shape the input edge with two like inverters, each loaded to fanout of four
    return [
        inverter(f"{prefix}_a", "in", f"{prefix}_1", wn),
        *fanout(f"{prefix}_1", wn, 3),
        inverter(f"{prefix}_b", f"{prefix}_1", f"{prefix}_2", wn),
        *fanout(f"{prefix}_2", wn, 3),
    ]


def sweep_delay(corner, folder):
    section, vdd, temp = CORNERS[corner]
    lines = deck_header(f"* Inverter delay, {corner} corner", corner, transient=True)
    lines += inverter_subcircuit()
    lines += [
        f"vsupply vdd 0 {spice_number(vdd)}",
        f"vin in 0 pulse(0 {spice_number(vdd)} 100p 20p 20p 4n 10n)",
    ]

    benches = []
    for wn in INVERTER_WN:
        prefix = f"fo4_{wn:g}".replace(".", "p")
        lines += front_end(prefix, wn)
        lines.append(inverter(f"{prefix}_dut", f"{prefix}_2", f"{prefix}_3", wn))
        lines += fanout(f"{prefix}_3", wn, 3)
        lines.append(inverter(f"{prefix}_d", f"{prefix}_3", f"{prefix}_4", wn))
        lines += fanout(f"{prefix}_4", wn, 4)
        benches.append((wn, "fo4", "", prefix))

        for load in LOAD_FF:
            prefix = f"cap{load}_{wn:g}".replace(".", "p")
            lines += front_end(prefix, wn)
            lines.append(inverter(f"{prefix}_dut", f"{prefix}_2", f"{prefix}_3", wn))
            lines.append(f"cload_{prefix} {prefix}_3 0 {load}f")
            benches.append((wn, "cap", load, prefix))

    nodes = []
    for bench in benches:
        nodes += [f"{bench[3]}_2", f"{bench[3]}_3"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(nodes),
        "tran 1p 8.2n 0 2p",
        "wrdata delay.dat " + " ".join(f"v({node})" for node in nodes),
        "quit",
        ".endc",
    ]
    run_deck(folder, lines, ["delay.dat"])

    columns = load_columns(folder / "delay.dat")
    times = columns[0]
    half = vdd / 2
    rows = []
    for index, (wn, load_kind, load, prefix) in enumerate(benches):
        node_in, node_out = columns[1 + 2 * index], columns[2 + 2 * index]

        # Time the output fall on the first input edge, then its rise on the second
        rise_in = crossing(times, node_in, half, True, 0)
        fall_out = crossing(times, node_out, half, False, rise_in)
        fall_in = crossing(times, node_in, half, False, fall_out)
        rise_out = crossing(times, node_out, half, True, fall_in)
        if np.isnan(rise_out):
            raise RuntimeError(f"{prefix} at {corner} did not complete both edges, see {folder}")
        rows.append({
            "corner": corner,
            "wn_um": wn,
            "wp_um": 2 * wn,
            "load": load_kind,
            "c_load_ff": load,
            "rise_ps": (rise_out - fall_in) * 1e12,
            "fall_ps": (fall_out - rise_in) * 1e12,
        })
    return rows


# Match-line drain capacitance

def sweep_drain(corner, folder):
    section, vdd, temp = CORNERS[corner]
    lines = deck_header(f"* NMOS drain capacitance, {corner} corner", corner, transient=True)

    # Probe leakage and split capacitance on one copy, ramp the other
    lines.append("vprobe probe 0 0")
    lines.append(f"iramp 0 ramp pwl(0 0 {RAMP_RISE} {RAMP_CURRENT})")
    for index in range(DRAIN_COUNT):
        lines.append(f"xprobe{index} probe 0 0 0 {model_name('nmos')} w={DRAIN_W}u l=0.13u")
        lines.append(f"xramp{index} ramp 0 0 0 {model_name('nmos')} w={DRAIN_W}u l=0.13u")

    op_names = ["cjd", "cgdol"]
    probes = [op_vector("xprobe0", "nmos", name) for name in op_names]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save all " + " ".join(probes),
        f"dc vprobe 0 {spice_number(vdd + 0.1)} 0.01",
        "wrdata leakage.dat i(vprobe) " + " ".join(probes),
        "save v(ramp)",
        f"stop when v(ramp) > {spice_number(vdd + 0.05)}",
        "tran 1p 5n 0 2p",
        "wrdata ramp.dat v(ramp)",
        "quit",
        ".endc",
    ]
    run_deck(folder, lines, ["leakage.dat", "ramp.dat"])

    leakage = load_columns(folder / "leakage.dat")
    probe_voltage, probe_current = leakage[0], -leakage[1]
    ramp = load_columns(folder / "ramp.dat")
    times, voltage = ramp[0], ramp[1]
    width = DRAIN_COUNT * DRAIN_W

    # Integrate source current less the off-state leakage into the node charge
    source = np.interp(times, [0, RAMP_RISE], [0, RAMP_CURRENT])
    net = source - np.interp(voltage, probe_voltage, probe_current)
    charge = np.concatenate([[0], np.cumsum(0.5 * (net[1:] + net[:-1]) * np.diff(times))])
    charge -= np.interp(0.0, voltage, charge)

    def incremental(point):
        low, high = max(point - 0.05, 0.0), min(point + 0.05, vdd)
        return (np.interp(high, voltage, charge) - np.interp(low, voltage, charge)) / (high - low) / width

    rows = []
    for point in np.round(np.arange(0, vdd + 1e-9, 0.1), 2):
        rows.append({
            "corner": corner,
            "v_drain": point,
            "c_ramp_per_um": incremental(point),
            "c_junction_per_um": np.interp(point, probe_voltage, leakage[2]) / DRAIN_W,
            "c_overlap_per_um": np.interp(point, probe_voltage, leakage[3]) / DRAIN_W,
        })
    headline = {
        "zero": incremental(0.0),
        "half": incremental(vdd / 2),
        "full": incremental(vdd),
        "average": np.interp(vdd, voltage, charge) / vdd / width,
    }
    return rows, headline


# Output files

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_dicts(path, rows, formats):
    header = list(formats)
    body = []
    for row in rows:
        body.append([format(row[key], formats[key]) if formats[key] else row[key] for key in header])
    write_csv(path, header, body)


def summarize(corner, thresholds, ron, delays, drain):
    section, vdd, temp = CORNERS[corner]
    lookup = {(row["device"], row["l_um"]): row for row in thresholds}
    lines = [f"{corner}: {section}, {vdd:g} V, {temp} C"]

    lines.append("  Vt (V) at |ID| = 100 nA*W/L, |VDS| = 50 mV / VDD/2")
    lines.append("    L (um)   " + "".join(f"{length:>13g}" for length in SUMMARY_LENGTHS))
    for device in DEVICES:
        cells = "".join(f"{lookup[device, length]['vt_lin']:>7.3f}/{lookup[device, length]['vt_sat']:<5.3f}"
                        for length in SUMMARY_LENGTHS)
        lines.append(f"    {device:<9}{cells}")

    for device in DEVICES:
        row = lookup[device, 0.13]
        lines.append(f"  {device} L=0.13 at |VDS| = VDD: Ion {row['ion_per_um'] * 1e6:.1f} uA/um, "
                     f"Ioff {row['ioff_per_um'] * 1e9:.3g} nA/um")

    lines.append(f"  Ron*W (NMOS, L=0.13, VDS=50 mV): single {ron['single']:.0f} ohm*um, "
                 f"two-stack {ron['stack']:.0f} ohm*um")

    fo4 = [f"Wn {row['wn_um']:g}: {row['rise_ps']:.1f}/{row['fall_ps']:.1f}"
           for row in delays if row["load"] == "fo4"]
    lines.append("  FO4 delay rise/fall (ps): " + ", ".join(fo4))

    lines.append(f"  NMOS drain C (W={DRAIN_W:g} um, fF/um): {drain['zero'] * 1e15:.3f} at 0 V, "
                 f"{drain['half'] * 1e15:.3f} at VDD/2, {drain['full'] * 1e15:.3f} at VDD, "
                 f"{drain['average'] * 1e15:.3f} average 0 to VDD")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Sweep SG13G2 sizing tables with ngspice")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "build" / "tables"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()

    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        parser.error(f"unknown corners {unknown}, choose from {', '.join(CORNERS)}")

    out = Path(arguments.out).resolve()
    run_root = out / "run"
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Queue every corner's runs, at most four ngspice processes at once
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        jobs = {}
        for corner in corners:
            folder = run_root / corner
            jobs[corner, "delay"] = pool.submit(timed, "inverter delay", corner, sweep_delay, folder / "inverter")
            for device in DEVICES:
                jobs[corner, device] = pool.submit(timed, device, corner, sweep_device, device, folder / device)
            jobs[corner, "ron"] = pool.submit(timed, "on-resistance", corner, sweep_ron, folder / "ron")
            jobs[corner, "drain"] = pool.submit(timed, "drain capacitance", corner, sweep_drain, folder / "drain")
        results = {key: job.result() for key, job in jobs.items()}

    # Write gm/ID and threshold tables
    gm_rows = []
    for corner in corners:
        thresholds = []
        for device in DEVICES:
            rows, device_thresholds = results[corner, device]
            gm_rows += rows
            thresholds += device_thresholds
        write_dicts(out / f"vt_{corner}.csv", thresholds, {
            "corner": "", "device": "", "l_um": "g", "vt_lin": ".4f", "vt_sat": ".4f",
            "ion_per_um": ".5e", "ioff_per_um": ".5e",
        })
    write_csv(out / "gm_id.csv",
              ["corner", "device", "l_um", "vgs", "id_per_um", "gm_id", "gds", "cgg_per_um"], gm_rows)

    # Write resistance, delay and capacitance tables
    write_csv(out / "ron.csv", ["corner", "structure", "ron_w_ohm_um"],
              [[corner, structure, f"{results[corner, 'ron'][structure]:.2f}"]
               for corner in corners for structure in ("single", "stack")])
    write_dicts(out / "delay.csv", [row for corner in corners for row in results[corner, "delay"]], {
        "corner": "", "wn_um": "g", "wp_um": "g", "load": "", "c_load_ff": "", "rise_ps": ".2f", "fall_ps": ".2f",
    })
    write_dicts(out / "drain_cap.csv", [row for corner in corners for row in results[corner, "drain"][0]], {
        "corner": "", "v_drain": ".2f", "c_ramp_per_um": ".4e", "c_junction_per_um": ".4e",
        "c_overlap_per_um": ".4e",
    })

    # Print the corner summary
    print(f"\ntables written to {out} in {time.time() - started:.0f} s\n")
    for corner in corners:
        thresholds = results[corner, "nmos"][1] + results[corner, "pmos"][1]
        print(summarize(corner, thresholds, results[corner, "ron"], results[corner, "delay"],
                        results[corner, "drain"][1]))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
