"""Transient check of the noise estimate: the whole filter with seeded white noise at each OTA input."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "python")]

from model.blocks import BlockError, compose  # noqa: E402
from rakebaseband.rawfile import read_raw  # noqa: E402

# The sources hold each value for STEP, so their density is flat to about 0.44/STEP.
STEP = 1e-9
CLOCK = 20e6
START = 3e-6
# The holds start off the phase edges, whose breakpoints they would otherwise meet within rounding.
OFFSET = 0.45e-9
SEED = 20


# SOURCES
def noisy_parent(text, sigmas):
    """Deck text with a trrandom source in series with the inp of each named OTA."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in sigmas:
            if len(words) < 4 or words[-1] != "ota":
                raise BlockError(f"unexpected OTA instance: {line}")
            gate = f"{name}_gate"
            lines.append(" ".join(words[:3] + [gate] + words[4:]))
            lines.append(f"V{name}_noise {gate} {words[3]} dc 0 trrandom(2 {STEP:g} {OFFSET:g} {sigmas[name]:.6g} 0)")
        else:
            lines.append(line)
    missing = [name for name in sigmas if not any(l.lower().startswith(name + " ") for l in text.splitlines())]
    if missing:
        raise BlockError(f"cells/biquad.spice has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sigma(density):
    """Standard deviation of held values of one-sided density `density` (V^2/Hz)."""
    return np.sqrt(density / (2 * STEP))


def white_density(estimate, network):
    """The OTA's input-referred density where its flicker has gone and its loop still holds.

    That is the least of the sampled node's density over its transfer from the OTA input, above
    fs/2 and while the transfer stays above 0.7.
    """
    spectrum = read_raw(estimate / f"folded_{network}.raw")
    transfer = read_raw(estimate / f"transfer_{network}.raw")
    frequency = np.real(spectrum["frequency"])
    gain = np.interp(np.log(frequency), np.log(np.real(transfer["frequency"])),
                     np.abs(transfer["transfer"]))
    held = gain >= 0.7
    if not held.any():
        raise BlockError(f"{network}: the transfer is below 0.7 from fs/2 on")
    return float(np.min((np.real(spectrum["onoise_spectrum"])[held] / gain[held]) ** 2))


def simulate(folder, header, netlist, densities, clocks):
    folder.mkdir(parents=True, exist_ok=True)
    deck = compose("model/noise_transient.sp", header, netlist)
    deck = noisy_parent(deck, {"xota1": sigma(densities[0]), "xota2": sigma(densities[1])})
    deck = re.sub(r"^\.param clocks = .*$", f".param clocks = {clocks}", deck, flags=re.MULTILINE)
    if f".param clocks = {clocks}" not in deck:
        raise BlockError("the transient deck sets no clock count")
    run = folder / "noise_transient.sp"
    run.write_text(deck)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / "noise_transient.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"noise_transient: ngspice exited with {result.returncode}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("estimate", type=Path, help="run folder of the noise bench at the corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--clocks", type=int, required=True)
    arguments = parser.parse_args()
    densities = [white_density(arguments.estimate, network) for network in ("1i", "2i")]
    for name, density in zip(("ota1", "ota2"), densities):
        print(f"{name}_white_nv = {1e9 * np.sqrt(density):.4g}")
    simulate(arguments.folder.resolve(), arguments.estimate / "header.spice",
             arguments.estimate / "cells.spice", densities, arguments.clocks)


if __name__ == "__main__":
    main()
