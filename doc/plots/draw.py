"""Draw the datasheet plots in doc/plots/ from the tone, settle and start runs and the sizing tables."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from rakebaseband.figures import printed_figures, run_folder  # noqa: E402
from rakebaseband.rawfile import read_raw  # noqa: E402
from rakebaseband.tone import amplitude, sample_at  # noqa: E402
from tone_post import (CLOCK_PERIOD, MEASURED_PERIODS, SAMPLE_PHASE,  # noqa: E402
                       SETTLE_PERIODS, TONE_PERIOD)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LENGTHS = (0.15, 0.35, 0.5, 1, 2)


def tone_plot(raw_path, out, corner):
    plot = read_raw(raw_path)
    time = plot["time"]
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(srcp)"] - plot["v(srcn)"]

    clocks = round(MEASURED_PERIODS * TONE_PERIOD / CLOCK_PERIOD)
    instants = SETTLE_PERIODS * TONE_PERIOD + SAMPLE_PHASE + CLOCK_PERIOD * np.arange(clocks)
    samples = sample_at(time, output, instants)
    fundamental = amplitude(samples, MEASURED_PERIODS)
    harmonics = np.arange(1, clocks // (2 * MEASURED_PERIODS))
    levels = [20 * np.log10(amplitude(samples, MEASURED_PERIODS, harmonic) / fundamental)
              for harmonic in harmonics]

    figure, (waves, spectrum) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    start = SETTLE_PERIODS * TONE_PERIOD
    shown = (time >= start) & (time <= start + 2 * TONE_PERIOD)
    waves.plot(time[shown] * 1e6, source[shown], color="0.6", label="source, differential")
    waves.plot(time[shown] * 1e6, output[shown], color="C0", linewidth=0.8, label="output, differential")
    held = instants <= start + 2 * TONE_PERIOD
    waves.plot(instants[held] * 1e6, samples[held], ".", color="C3", markersize=3, label="settled samples")
    waves.set_xlabel("time (us)")
    waves.set_ylabel("voltage (V)")
    waves.legend(loc="upper right", fontsize=7)
    waves.grid(alpha=0.3)

    frequency = harmonics / TONE_PERIOD
    spectrum.vlines(frequency / 1e6, -140, levels, color="C0")
    spectrum.plot(frequency / 1e6, levels, ".", color="C0")
    spectrum.set_ylim(-140, 10)
    spectrum.set_xlabel("frequency (MHz), harmonics of 250 kHz up to fs/2")
    spectrum.set_ylabel("level (dBc)")
    spectrum.grid(alpha=0.3)
    figure.suptitle(f"250 kHz tone, 800 mVpp, range H, {corner} (OTA extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / f"tone_{corner}.png", dpi=90)
    plt.close(figure)


def settle_plot(raw_path, out, corner):
    plot = read_raw(raw_path)
    time = plot["time"]
    output = plot["v(outp)"] - plot["v(outn)"]
    final = np.mean(output[time >= time[-1] - 20e-9])
    edge = time[np.argmax(np.abs(np.gradient(output, time)))]
    before = output[np.searchsorted(time, edge - 5e-9)]
    shown = (time >= edge - 10e-9) & (time <= edge + 60e-9)
    error = np.abs(output[shown] - final) / abs(final - before)
    moment = (time[shown] - edge) * 1e9

    figure, (wave, log) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    wave.plot(moment, output[shown], color="C0", linewidth=0.8)
    wave.set_ylabel("output, differential (V)")
    wave.grid(alpha=0.3)
    log.semilogy(moment, np.maximum(error, 1e-6), color="C0", linewidth=0.8)
    log.axhline(1e-3, color="C3", linestyle="--", label="0.1% of the step")
    log.set_ylim(1e-5, 3)
    log.set_xlabel("time from the steepest edge (ns)")
    log.set_ylabel("error / step")
    log.grid(alpha=0.3, which="both")
    log.legend(fontsize=7)
    figure.suptitle(f"0.8 V step in integrator 2, range H, {corner} (OTA extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / f"settle_{corner}.png", dpi=90)
    plt.close(figure)


def start_plot(raw_path, out, corner):
    plot = read_raw(raw_path)
    time = plot["time"] * 1e6
    figure, (supply, common) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    supply.plot(time, plot["v(vdd)"], color="0.4", label="vdd")
    supply.plot(time, plot["v(pu)"], color="C1", label="pu")
    supply.plot(time, plot["v(pug)"], color="C2", linestyle="--", label="pug")
    supply.set_ylabel("voltage (V)")
    supply.legend(fontsize=7, loc="upper left")
    supply.grid(alpha=0.3)
    common.plot(time, (plot["v(outp)"] + plot["v(outn)"]) / 2, color="C0", label="output common mode")
    common.plot(time, plot["v(outp)"] - plot["v(outn)"], color="C3", linewidth=0.8, label="output, differential")
    common.set_xlabel("time (us)")
    common.set_ylabel("voltage (V)")
    common.legend(fontsize=7, loc="upper left")
    common.grid(alpha=0.3)
    figure.suptitle(f"Start-up through the 10 us supply ramp, range H, {corner} (OTA extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / f"start_{corner}.png", dpi=90)
    plt.close(figure)


def model_plots(model_runs, agree_runs, out):
    """Model magnitude response at every corner in both ranges with the transistor tone on it,
    and the model's long spectrum at tt in range H."""
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.8), sharey=True)
    for axis, (range_l, name) in zip(axes, ((0, "H, 20 MHz"), (1, "L, 5 MHz"))):
        for index, corner in enumerate(CORNERS):
            folder = run_folder(model_runs, corner, range_l)
            response = np.loadtxt(folder / "response.csv", delimiter=",", skiprows=1)
            dc_gain = printed_figures((folder / "command.log").read_text())["dc_gain_db"]
            axis.semilogx(response[:, 0] / 1e3, response[:, 1] + dc_gain, color=f"C{index}", label=corner)
            if range_l == 0:
                log = agree_runs / f"{corner}_range_l_0.0" / "command.log"
                agree = printed_figures(log.read_text())
                axis.semilogx(250, agree["transistor_gain_db"], "o", color=f"C{index}", markersize=4)
        axis.axhline(-3, color="0.6", linestyle=":")
        axis.set_title(f"range {name}", fontsize=9)
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylim(-30, 3)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=7, title="model; dots: transistors at 250 kHz", title_fontsize=6)
    figure.suptitle("Model response at each corner (model; dots from the extracted OTA)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "model_response.png", dpi=90)
    plt.close(figure)

    folder = run_folder(model_runs, "tt", 0)
    spectrum = np.loadtxt(folder / "spectrum.csv", delimiter=",", skiprows=1)
    figures = printed_figures((folder / "command.log").read_text())
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(spectrum[1:, 0] / 1e6, spectrum[1:, 1], color="C0", linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-160, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model spectrum, 16,384 clocks, range H, tt: SNR {figures['snr_db']:.1f} dB to fs/20, "
                   f"SFDR {figures['sfdr_db']:.1f} dB (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=90)
    plt.close(figure)


def read_table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def ron_curve(sizing, corner, switch):
    rows = [row for row in read_table(sizing / f"ron_{corner}.csv") if row["switch"] == switch]
    return [float(row["signal_v"]) for row in rows], [float(row["ron_ohm"]) for row in rows]


def ron_plot(sizing, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for index, corner in enumerate(CORNERS):
        for style, switch in (("-", "tgb_24_48"), ("--", "tgb_54_108")):
            axis.semilogy(*ron_curve(sizing, corner, switch), style, color=f"C{index}",
                          label=f"{switch}, {corner}")
    axis.semilogy(*ron_curve(sizing, "ss_cold", "tg_80_160"), ":", color="C1",
                  label="tg_80_160, ss_cold (plain gates, first cut)")
    axis.set_xlabel("signal voltage (V)")
    axis.set_ylabel("on-resistance (ohm)")
    axis.set_title("C1 and C2 with C4 switches, boosted nfet gates, wn/wp in um (schematic)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "switch_ron.png", dpi=90)
    plt.close(figure)


def gmid_plot(sizing, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.6), sharey=True)
    for axis, device in zip(axes, ("nfet", "pfet")):
        for index, length in enumerate(LENGTHS):
            rows = read_table(sizing / f"gmid_{device}_l{length:g}_tt.csv")
            density = [float(row["id_per_um"]) for row in rows]
            gm_id = [float(row["gm_id"]) for row in rows]
            axis.semilogx(density, gm_id, color=f"C{index}", label=f"L = {length:g} um")
        axis.set_title(f"{device}_01v8, tt", fontsize=10)
        axis.set_xlim(1e-10, 1e-3)
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "gmid_tt.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", nargs=2, action="append", required=True, metavar=("CORNER", "RAW"),
                        help="tone.raw of a run in range H and its corner")
    parser.add_argument("--settle", nargs=2, metavar=("CORNER", "RAW"), help="settle.raw in range H")
    parser.add_argument("--start", nargs=2, metavar=("CORNER", "RAW"), help="start.raw in range H")
    parser.add_argument("--model", type=Path, help="spec/model folder of a model run at every corner and range")
    parser.add_argument("--agree", type=Path, help="spec/agree folder of an agree run at every corner")
    parser.add_argument("--sizing", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    for corner, raw in arguments.tone:
        tone_plot(raw, arguments.out, corner)
    if arguments.settle:
        settle_plot(arguments.settle[1], arguments.out, arguments.settle[0])
    if arguments.start:
        start_plot(arguments.start[1], arguments.out, arguments.start[0])
    if arguments.model and arguments.agree:
        model_plots(arguments.model, arguments.agree, arguments.out)
    ron_plot(arguments.sizing, arguments.out)
    gmid_plot(arguments.sizing, arguments.out)


if __name__ == "__main__":
    main()
