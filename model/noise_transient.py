"""Transient check of the noise estimate: the whole filter with seeded white noise at each OTA input."""

import argparse
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "python")]

from model.bench import filter_capacitors  # noqa: E402
from model.blocks import BlockError, compose  # noqa: E402
from model.ldi import TERMS, Network, SampleNoise  # noqa: E402
from model.noise import NETWORKS, estimate, responses, spectra  # noqa: E402
from rakebaseband.figures import printed_figures  # noqa: E402
from rakebaseband.rawfile import read_raw  # noqa: E402
from rakebaseband.tone import sample_at  # noqa: E402

# The sources hold each value for STEP, so their density is flat to about 0.44/STEP.
STEP = 1e-9
CLOCK = 20e6
START = 3e-6
# Instants in each period at which the nodes are read: the output 0.2 ns before p2 rises while
# OTA 2 holds, v1 0.2 ns before p1 rises while OTA 1 holds, and OTA 2's output 0.2 ns before p2
# falls, as C2 takes it.
SAMPLED = {"output": 25e-9 - 0.2e-9, "v1": 50e-9 - 0.2e-9, "y2": 48.5e-9 - 0.2e-9}
# The holds start off the phase edges, whose breakpoints they would otherwise meet within rounding.
OFFSET = 0.45e-9


# SOURCES
def noisy_parent(text, sigmas):
    """Deck text with a trrandom source in series with the inp of each named OTA."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name not in sigmas:
            lines.append(line)
            continue
        if len(words) < 4 or words[-1] != "ota":
            raise BlockError(f"unexpected OTA instance: {line}")
        gate = f"{name}_gate"
        lines.append(" ".join(words[:3] + [gate] + words[4:]))
        lines.append(f"V{name}_noise {gate} {words[3]} dc 0 "
                     f"trrandom(2 {STEP:g} {OFFSET:g} {sigmas[name]:.6g} 0)")
        found.add(name)
    missing = sorted(set(sigmas) - found)
    if missing:
        raise BlockError(f"the deck has no {', '.join(missing)}")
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


def run_densities(deck):
    """The densities that a transient deck's sources were sized for."""
    text = deck.read_text()
    densities = []
    for name in ("xota1", "xota2"):
        match = re.search(rf"^V{name}_noise .* trrandom\(2 \S+ \S+ (\S+) 0\)$", text, re.MULTILINE)
        if not match:
            raise BlockError(f"{deck} has no source for {name}")
        densities.append(2 * STEP * float(match.group(1)) ** 2)
    return densities


def simulate(folder, header, netlist, densities, clocks, seed):
    text, count = re.subn(r"^\.option seed=\S+", f".option seed={seed}", header.read_text(),
                          flags=re.MULTILINE)
    if count != 1:
        raise BlockError(f"{header} sets no seed")
    header = folder / "header.spice"
    header.write_text(text)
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


# THE ESTIMATE FOR THESE SOURCES
def transfer(estimate_folder, suffix, frequency):
    plot = read_raw(estimate_folder / f"transfer_{suffix}.raw")
    return np.exp(np.interp(np.log(frequency), np.log(np.real(plot["frequency"])),
                            np.log(np.abs(plot["transfer"]))))


def white_estimate(estimate_folder, densities):
    """The recursion's terms for white held sources at the OTA inputs.

    A source in series with the OTA's input leaves the OTA's own input capacitance out of the
    summing-node island, so the island holds the wiring alone.
    """
    figures = printed_figures((estimate_folder / "noise.log").read_text())
    capacitors, _ = filter_capacitors(figures)
    summing = capacitors.input - figures["cp_ff"] * 1e-15
    island = replace(capacitors, input=summing)
    low = np.geomspace(1e3, CLOCK / 2, 2000)
    high = np.geomspace(CLOCK / 2, 1e10, 4000)
    networks = {}
    for name, suffix in NETWORKS.items():
        density = densities[int(name[-1]) - 1]
        shape = np.sinc(high * STEP) ** 2 * transfer(estimate_folder, suffix, high) ** 2
        folded = density * float(np.sum((shape[1:] + shape[:-1]) / 2 * np.diff(high)))
        level = np.sqrt(density) * np.abs(np.sinc(low * STEP)) * transfer(estimate_folder, suffix, low)
        networks[name] = Network(folded, low, level, np.zeros_like(low))
    noise = SampleNoise(**networks)
    terms = estimate(island, noise, CLOCK, figures["kelvin"])
    return island, noise, {term: terms[term] for term in TERMS if term.startswith("ota")}


def node_variances(island, noise, clocks):
    """Variance of each sampled node over the record's bins, as the recursion gives it."""
    frequency = np.linspace(CLOCK / clocks, CLOCK / 2, 20000)
    variances = {}
    for node in SAMPLED:
        density = spectra(island, noise, CLOCK, 300.0, frequency, node)
        total = sum(values for term, values in density.items() if term.startswith("ota"))
        variances[node] = float(np.sum((total[1:] + total[:-1]) / 2 * np.diff(frequency)))
    return variances


# THE TRANSIENT'S FIGURE
def in_band(samples, island):
    """Input-referred variance over the band from the output samples, and its standard error."""
    count = samples.size
    index = np.arange(count)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    spectrum = np.fft.rfft(samples)
    frequency = np.arange(spectrum.size) * CLOCK / count
    inside = (frequency >= 1e3) & (frequency <= CLOCK / 20)
    gain = responses(island, CLOCK, frequency[inside])["signal"]
    referred = 2 * np.abs(spectrum[inside]) ** 2 / count ** 2 / np.abs(gain) ** 2
    total = referred.sum()
    if total <= 0:
        raise BlockError(f"no noise in the band of {count} samples")
    # Each bin scatters as chi-squared with two degrees of freedom about its mean.
    error_db = 10 * np.log10(1 + np.sqrt(np.sum(referred ** 2) / 2) / total)
    return total, error_db, int(inside.sum())


def analyse(folder, island, clocks):
    plot = read_raw(folder / "noise_transient.raw")
    time = np.real(plot["time"])
    period = 1 / CLOCK
    if time[-1] < START + clocks * period - 1e-12:
        raise BlockError(f"the transient stops at {time[-1]:.4g} s")
    released = time >= START - period
    for line in ("v(pu)", "v(pug)"):
        if np.any(np.real(plot[line])[released] > 0.9):
            raise BlockError(f"{line} is still high within a clock of the first sample")
    start = START + np.arange(clocks) * period
    nodes = {"output": ("v(outp)", "v(outn)"), "v1": ("v(xdut.v1p)", "v(xdut.v1n)"),
             "y2": ("v(outp)", "v(outn)")}
    sampled = {}
    for node, (positive, negative) in nodes.items():
        sampled[node] = sample_at(time, np.real(plot[positive] - plot[negative]),
                                  start + SAMPLED[node])
    output = sampled["output"]
    figures = {}
    for name, part in (("", output), ("_first_half", output[:clocks // 2]),
                       ("_second_half", output[clocks // 2:])):
        if name and part.size < 40:
            continue
        variance, error_db, bins = in_band(part, island)
        figures[f"transient{name}_uv"] = 1e6 * np.sqrt(variance)
        figures[f"transient{name}_error_db"] = error_db
        figures[f"transient{name}_bins"] = bins
    index = np.arange(clocks)
    for node, samples in sampled.items():
        samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
        figures[f"transient_{node}_rms_uv"] = 1e6 * np.std(samples)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("estimate", type=Path, help="run folder of the noise bench at the corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--clocks", type=int, required=True)
    parser.add_argument("--spiceinit", type=Path, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--analyse", action="store_true", help="read the last run's raw file again")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    if arguments.analyse:
        densities = run_densities(folder / "noise_transient.sp")
    else:
        densities = [white_density(arguments.estimate, network) for network in ("1i", "2i")]
    island, noise, terms = white_estimate(arguments.estimate, densities)
    if not arguments.analyse:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(arguments.spiceinit.read_text())
        simulate(folder, arguments.estimate / "header.spice", arguments.estimate / "cells.spice",
                 densities, arguments.clocks, arguments.seed)
    figures = {f"{name}_white_nv": 1e9 * np.sqrt(density)
               for name, density in zip(("ota1", "ota2"), densities)}
    for term, variance in terms.items():
        figures[f"white_{term}_uv"] = 1e6 * np.sqrt(variance)
    estimate_uv = 1e6 * np.sqrt(sum(terms.values()))
    figures["white_estimate_uv"] = estimate_uv
    for node, variance in node_variances(island, noise, arguments.clocks).items():
        figures[f"white_{node}_rms_uv"] = 1e6 * np.sqrt(variance)
    figures.update(analyse(folder, island, arguments.clocks))
    figures["transient_minus_estimate_db"] = 20 * np.log10(figures["transient_uv"] / estimate_uv)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
