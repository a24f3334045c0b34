#!/usr/bin/env python3
"""Sweep nfet_01v8 and pfet_01v8 in ngspice and write gm/ID tables to build/sizing/."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "sizing"))

import numpy as np                                  # noqa: E402
from corners import ALL, MODELS                     # noqa: E402
from rakebaseband import gmid                       # noqa: E402

LENGTHS = (0.15, 0.3, 0.35, 0.5, 1.0, 2.0)
WIDTH = 10.0
STEP = 0.01
DEVICES = ("nfet", "pfet")
PARAMETERS = ("id", "gm", "gds", "cgg", "vdsat")


def deck(device, process, vdd, temp):
    model = f"sky130_fd_pr__{device}_01v8"
    sign = 1 if device == "nfet" else -1
    diffusion = 0.29 * WIDTH
    perimeter = 2 * WIDTH + 0.58
    lines = [f"gm/ID sweep of {model}",
             f".lib {MODELS} {process}",
             f".temp {temp}",
             "Vg g 0 0",
             f"Vd d 0 {sign * vdd / 2}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"XM{index} d g 0 0 {model} w={WIDTH} l={length} "
                     f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
    vectors = [f"@m.xm{index}.m{model}[{name}]"
               for index in range(len(LENGTHS)) for name in PARAMETERS]
    lines += [".control",
              "set num_threads=1",
              "option gmin=1e-15",
              "save " + " ".join(vectors),
              f"dc Vg 0 {sign * vdd} {sign * STEP}",
              "set wr_singlescale",
              "wrdata sweep.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, out):
    process, vdd, temp = ALL[corner]
    folder = out / "runs" / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(device, process, vdd, temp))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.txt").is_file():
        raise RuntimeError(f"ngspice failed for {device} at {corner}; see {folder / 'run.log'}")

    data = np.loadtxt(folder / "sweep.txt", skiprows=1)
    vgs = data[:, 0]
    written = []
    for index, length in enumerate(LENGTHS):
        columns = data[:, 1 + index * len(PARAMETERS): 1 + (index + 1) * len(PARAMETERS)]
        table = gmid.extract(vgs, columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3],
                             WIDTH, columns[:, 4])
        path = out / f"gmid_{device}_l{length:g}_{corner}.csv"
        gmid.write_csv(table, path)
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(ALL), choices=list(ALL))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    jobs = [(device, corner) for device in DEVICES for corner in arguments.corners]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for paths in pool.map(lambda job: run(*job, arguments.out), jobs):
            print(f"wrote {len(paths)} tables, {paths[0].name} to {paths[-1].name}")


if __name__ == "__main__":
    main()
