#!/usr/bin/env python3

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import numpy as np                                  # noqa: E402
from corners import ALL, MODELS                     # noqa: E402

CORNERS = ALL

# SWITCHES
# name, kind, wn, wp (um), capacitor driven (pF at the high corner), role; every length is 0.15 um
UNIT_HIGH = 0.234                                   # pF, one 10 um x 10 um MIM unit at the high corner
SWITCHES = (
    ("tg_80_160", "tgate", 80, 160, 1.0, "first cut, plain gates"),
    ("tg_20_40", "tgate", 20, 40, 1.0, "power-up hold of the outputs"),
    ("tgb_80_160", "boosted", 80, 160, 1.0, "first cut, nfet gate from clkboost"),
    ("tgb_24_48", "boosted", 24, 48, 5 * UNIT_HIGH, "C1 (XS1, XS2), nfet gate from clkboost"),
    ("tgb_32_64", "boosted", 32, 64, 7 * UNIT_HIGH, "C3 (XS3, XS4), nfet gate from clkboost"),
    ("tgb_54_108", "boosted", 54, 108, 12 * UNIT_HIGH, "C2 and C4 (XS5, XS6), nfet gate from clkboost"),
    ("nmos_20", "nmos", 20, 0, 1.0, "vcmi and summing node"),
    ("nmos_10", "nmos", 10, 0, 1.0, "alternative"),
)
LENGTH = 0.15
PROBE = 1e-3                                        # volts across each switch
STEP = 0.05
SWING = {"tgate": (0.5, 1.3), "boosted": (0.5, 1.3), "nmos": (0.1, 0.9)}

# BOOSTED GATE
# One boosted line of cells/biquad.spice carries the nfet gates of three transmission gates of
# each half and four CMFB switches of each CMFB, with the pfet gates on the buffer's qb.
PARENT = ROOT / "cells" / "biquad.spice"
LINE_LOAD = ((24, 48), (24, 48), (32, 64), (32, 64), (54, 108), (54, 108))
CMFB_SWITCHES = 8
CMFB_WN, CMFB_WP = 0.84, 1.68
BUFFER_DRIVE = 8
MIDRAIL = 0.9

# The boost capacitor is a square MIM of this side (um). We take the largest one that keeps the line
# at or under 2.40 V at 1.98 V and -40 C, where the oxide has the least margin, and read the level it
# gives at ss_cold, where the switches need it most.
SIDES = (6, 7, 8, 9, 10)
SIDE_CORNERS = ("ss_cold", "ff_cold")
CEILING = 2.40

FIELDS = ("switch", "role", "wn_um", "wp_um", "l_um", "load_pf", "signal_v", "ron_ohm", "ron_c_ns")
SUMMARY_FIELDS = ("corner", "switch", "role", "wn_um", "wp_um", "load_pf", "gate_n_v", "peak_ron_ohm", "peak_at_v",
                  "peak_ron_c_ns", "gate_n_ff", "gate_p_ff")


def device(name, drain, gate, source, body, width, model):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model}_01v8 w={width:g} "
            f"l={LENGTH:g} ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")


def parent_side():
    found = re.findall(r"clkboost side=(\d+(?:\.\d+)?)", PARENT.read_text())
    if len(found) != 2 or found[0] != found[1]:
        raise RuntimeError(f"expected two clkboost instances of one side in {PARENT}, found {found}")
    return float(found[0])


def driver_deck(process, vdd, temp, side):
    # The switch channels sit at mid-rail, and the level is read over the later half of a 23 ns phase.
    lines = [f"Boosted gate level at {process} {vdd} V {temp} C",
             f".lib {MODELS} {process}",
             f".include {ROOT / 'cells' / 'tgate.spice'}",
             f".include {ROOT / 'cells' / 'clkbuf.spice'}",
             f".include {ROOT / 'cells' / 'clkboost.spice'}",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             f"Vmid mid 0 {MIDRAIL}",
             f"Vin in_drive 0 pulse(0 {vdd} 1n 200p 200p 23.3n 50n)",
             "Rin in_drive in 100",
             f"Xbuf vdd 0 in q qb clkbuf drive={BUFFER_DRIVE}",
             f"Xboost vdd 0 in gn clkboost side={side:g}"]
    for index, (wn, wp) in enumerate(LINE_LOAD):
        lines.append(f"XT{index} mid mid gn qb vdd 0 tgate wn={wn} wp={wp}")
    for index in range(CMFB_SWITCHES):
        lines.append(f"XC{index} mid mid gn qb vdd 0 tgate wn={CMFB_WN} wp={CMFB_WP}")
    lines += [".control",
              "set num_threads=1",
              "option gmin=1e-15",
              "tran 10p 25n",
              "let boosted = 99",
              "meas tran boosted min v(gn) from=12n to=24n",
              'echo "boosted = $&boosted"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / name.replace(".sp", ".log")).write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {folder / name}")
    return log


def boosted_level(corner, out, side):
    process, vdd, temp = CORNERS[corner]
    log = run_ngspice(out / "runs" / f"boost_{corner}_{side:g}", "boost.sp", driver_deck(process, vdd, temp, side))
    found = re.search(r"^boosted = (\S+)$", log, re.MULTILINE)
    level = float(found.group(1)) if found else 99
    if not vdd < level < 3:
        raise RuntimeError(f"boosted gate level missing or implausible at {corner}: {level}")
    return level


def deck(process, vdd, temp, boosted):
    # Gates start on for the DC sweep, then turn off in the transient to give their charge.
    lines = [f"Switch on-resistance at {process} {vdd} V {temp} C",
             f".lib {MODELS} {process}",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             "Vs s 0 0.9"]
    for index, (_, kind, wn, wp, _, _) in enumerate(SWITCHES):
        high = boosted if kind == "boosted" else vdd
        lines.append(f"Vprobe{index} s b{index} {PROBE}")
        lines.append(f"Vgn{index} gn{index} 0 pwl(0 {high} 1n {high} 1.2n 0)")
        lines.append(device(f"N{index}", "s", f"gn{index}", f"b{index}", "0", wn, "nfet"))
        if kind != "nmos":
            lines.append(f"Vgp{index} gp{index} 0 pwl(0 0 1n 0 1.2n {vdd})")
            lines.append(device(f"P{index}", "s", f"gp{index}", f"b{index}", "vdd", wp, "pfet"))

    lines += [".control",
              "set num_threads=1",
              "option gmin=1e-15",
              f"dc Vs 0.1 1.3 {STEP}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata ron.txt " + " ".join(f"i(Vprobe{index})" for index in range(len(SWITCHES))),
              "tran 5p 3n"]
    for index, (_, kind, _, _, _, _) in enumerate(SWITCHES):
        lines.append(f"meas tran charge_n{index} integ i(Vgn{index}) from=0.5n to=3n")
        lines.append(f'echo "charge_n{index} = $&charge_n{index}"')
        if kind != "nmos":
            lines.append(f"meas tran charge_p{index} integ i(Vgp{index}) from=0.5n to=3n")
            lines.append(f'echo "charge_p{index} = $&charge_p{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(path):
    if not path.is_file():
        raise RuntimeError(f"missing sweep output {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"garbled sweep output {path}: {error}") from error
    if data.shape[1] != len(SWITCHES) + 1 or len(data) < 2:
        raise RuntimeError(f"sweep output {path} has shape {data.shape}")
    return data[:, 0], data[:, 1:]


def read_charges(log):
    figures = dict(re.findall(r"^(charge_[np]\d+) = (\S+)$", log, re.MULTILINE))
    charges = {}
    for index, (_, kind, _, _, _, _) in enumerate(SWITCHES):
        for side in ("n",) if kind == "nmos" else ("n", "p"):
            key = f"charge_{side}{index}"
            try:
                charges[key] = abs(float(figures[key]))
            except (KeyError, ValueError):
                raise RuntimeError(f"gate charge {key} missing or garbled in the ngspice log")
    return charges


def simulate(corner, out, side):
    process, vdd, temp = CORNERS[corner]
    boosted = boosted_level(corner, out, side)
    folder = out / "runs" / f"ron_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ron.txt").unlink(missing_ok=True)
    log = run_ngspice(folder, "ron.sp", deck(process, vdd, temp, boosted))
    signal, currents = read_currents(folder / "ron.txt")
    return signal, currents, read_charges(log), vdd, boosted


def tables(corner, out, side):
    signal, currents, charges, vdd, boosted = simulate(corner, out, side)
    rows, summary = [], []
    for index, (name, kind, wn, wp, load, role) in enumerate(SWITCHES):
        low, high = SWING[kind]
        inside = (signal > low - 1e-6) & (signal < high + 1e-6)

        # Current leaves the probe's negative node, so every reading in the swing must be negative.
        current = currents[inside, index]
        if np.any(current >= 0):
            raise RuntimeError(f"{name} current of the wrong sign at {corner}")
        resistance = PROBE / -current
        voltages = signal[inside]
        for voltage, ron in zip(voltages, resistance):
            rows.append({"switch": name, "role": role, "wn_um": wn, "wp_um": wp, "l_um": LENGTH,
                         "load_pf": f"{load:.3g}", "signal_v": f"{voltage:.2f}", "ron_ohm": f"{ron:.4g}",
                         "ron_c_ns": f"{ron * load * 1e-3:.4g}"})

        peak = np.argmax(resistance)
        gate_n = boosted if kind == "boosted" else vdd
        gate_p = charges.get(f"charge_p{index}", 0.0) / vdd
        summary.append({"corner": corner, "switch": name, "role": role, "wn_um": wn, "wp_um": wp,
                        "load_pf": f"{load:.3g}", "gate_n_v": f"{gate_n:.3f}",
                        "peak_ron_ohm": f"{resistance[peak]:.4g}", "peak_at_v": f"{voltages[peak]:.2f}",
                        "peak_ron_c_ns": f"{resistance[peak] * load * 1e-3:.4g}",
                        "gate_n_ff": f"{charges[f'charge_n{index}'] / gate_n * 1e15:.1f}",
                        "gate_p_ff": f"{gate_p * 1e15:.1f}"})

    with open(out / f"ron_{corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return summary


def derive_side(out, pool):
    weakest, strongest = SIDE_CORNERS
    cases = [(corner, side) for side in SIDES for corner in SIDE_CORNERS]
    levels = dict(zip(cases, pool.map(lambda case: boosted_level(case[0], out, case[1]), cases)))
    rows = [{"side_um": side, **{f"{corner}_v": f"{levels[(corner, side)]:.3f}" for corner in SIDE_CORNERS}}
            for side in SIDES]
    with open(out / "boost_side.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    allowed = [side for side in SIDES if levels[(strongest, side)] <= CEILING]
    if not allowed:
        raise RuntimeError(f"every boost capacitor lifts the line above {CEILING} V at {strongest}")
    chosen = max(allowed)
    print(f"{'side um':>7} {weakest + ' V':>10} {strongest + ' V':>10}")
    for row in rows:
        print(f"{row['side_um']:>7} {row[f'{weakest}_v']:>10} {row[f'{strongest}_v']:>10}")
    print(f"boost capacitor side {chosen:g} um: {levels[(weakest, chosen)]:.3f} V at {weakest}, "
          f"{levels[(strongest, chosen)]:.3f} V at {strongest} (at most {CEILING} V)")
    return chosen


def main():
    parser = argparse.ArgumentParser(
        description="Sweep switch on-resistance against signal voltage and write build/sizing/ron_CORNER.csv.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        chosen = derive_side(arguments.out, pool)
        side = parent_side()
        if chosen != side:
            raise RuntimeError(f"the parent's clkboost side is {side:g} um, the derivation gives {chosen:g} um")
        summaries = list(pool.map(lambda corner: tables(corner, arguments.out, side), arguments.corners))

    with open(arguments.out / "ron_summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SUMMARY_FIELDS)
        writer.writeheader()
        for summary in summaries:
            writer.writerows(summary)

    print(f"{'corner':13} {'switch':11} {'gate V':>6} {'peak ohm':>9} {'at V':>5} {'C pF':>5} {'RC ns':>6} "
          f"{'Cg n fF':>8} {'Cg p fF':>8}")
    for summary in summaries:
        for row in summary:
            print(f"{row['corner']:13} {row['switch']:11} {row['gate_n_v']:>6} {row['peak_ron_ohm']:>9} "
                  f"{row['peak_at_v']:>5} {row['load_pf']:>5} {row['peak_ron_c_ns']:>6} {row['gate_n_ff']:>8} "
                  f"{row['gate_p_ff']:>8}")


if __name__ == "__main__":
    main()
