"""The model, agree and noise benches: block simulations at the corner, then the filter model."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "python")]

from model.blocks import (BlockError, array_units, child_cpu_seconds,  # noqa: E402
                          instance_values, simulate, unit_geometry)
from model.ldi import TERMS, Capacitors, LdiBiquad, Ota, ideal_corner, series  # noqa: E402
from model.measure import find_corner, long_spectrum, tone_gains  # noqa: E402
from model.noise import estimate, model_terms, read_networks  # noqa: E402
from rakebaseband.rawfile import RawFileError, read_raw  # noqa: E402
from rakebaseband.tone import ToneError, sample_at, tone_gain_thd  # noqa: E402

CLOCK = {False: 20e6, True: 5e6}
AMPLITUDE = 0.4             # differential peak of the 800 mVpp tone
SEED = 20
TONE = 250e3
TONE_CLOCKS = 80


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; run this through signoff")
    range_l = float(os.environ.get("SIGNOFF_RANGE_L", "0")) > 0.5
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return header, netlist, folder, range_l, temperature


# PARAMETERS FROM THE BLOCKS
NETWORK_FIGURES = ["gate_offset_mv", "kelvin", "unit_ff", "cp_ff", "cmfb_open_ff", "cmfb_joined_ff",
                   "folded_1i_uv", "folded_1h_uv", "folded_2i_uv", "folded_2h_uv"]


def simulate_networks(header, netlist, folder):
    """Both OTAs in their integrating and holding networks, with the filter's capacitors."""
    network = simulate("benches/noise.sp", header, netlist, folder, NETWORK_FIGURES)
    if network["gate_offset_mv"] >= 1:
        raise BlockError(f"noise: floating gates {network['gate_offset_mv']:.3g} mV "
                         "from their lines")
    if network["unit_ff"] <= 100 or network["cp_ff"] <= 0:
        raise BlockError(f"noise: unit {network['unit_ff']:.4g} fF, OTA input "
                         f"{network['cp_ff']:.4g} fF")
    return network


def wiring():
    """Summing-node and top-plate wire estimates of the parent, which the networks must carry."""
    parent = instance_values(ROOT / "cells" / "biquad.spice",
                             ["Cw_sum1p", "Cw_sum2p", "Cw_top1p", "Cw_top2p"])
    networks = instance_values(ROOT / "benches" / "noise.sp",
                               ["Cw_sum1ip", "Cw_sum1hp", "Cw_sum2ip", "Cw_sum2hp",
                                "Cw_top1ip", "Cw_top2ip"])
    summing = {parent["Cw_sum1p"], parent["Cw_sum2p"], networks["Cw_sum1ip"],
               networks["Cw_sum1hp"], networks["Cw_sum2ip"], networks["Cw_sum2hp"]}
    top = {parent["Cw_top1p"], parent["Cw_top2p"], networks["Cw_top1ip"], networks["Cw_top2ip"]}
    if len(summing) != 1 or len(top) != 1:
        raise BlockError("the noise networks' wire estimates differ from cells/biquad.spice")
    return summing.pop(), top.pop()


def filter_capacitors(network):
    units, geometry = array_units()
    if unit_geometry(ROOT / "benches" / "noise.sp", "XUnit") != geometry:
        raise BlockError("the unit capacitor probe differs from the arrays' unit")
    unit = network["unit_ff"] * 1e-15
    summing, top = wiring()
    load = instance_values(ROOT / "benches" / "tone.sp", ["Cloadp"])["Cloadp"]
    capacitors = Capacitors(
        c1=units["cap_c1"] * unit, c2=units["cap_c2"] * unit,
        c3=units["cap_c3"] * unit, c4=units["cap_c4"] * unit,
        ca=units["cap_ca"] * unit, cb=units["cap_cb"] * unit,
        input=network["cp_ff"] * 1e-15 + summing, top=top, load=load,
        cmfb_open=network["cmfb_open_ff"] * 1e-15, cmfb_joined=network["cmfb_joined_ff"] * 1e-15)
    return capacitors, units


def build_model(header, netlist, folder, range_l, temperature):
    gain = simulate("benches/ota_ac.sp", header, netlist, folder, ["dc_gain_db"])
    step = simulate("benches/model_step.sp", header, netlist, folder,
                    ["tau_ns", "slew_v_per_us"])
    network = simulate_networks(header, netlist, folder)
    capacitors, units = filter_capacitors(network)
    noise = read_networks(folder, network)
    unit = network["unit_ff"] * 1e-15
    ota_input = network["cp_ff"] * 1e-15

    # The step fixture is integrator 2 with a step branch in place of C3, so its time
    # constant and slew rate give the OTA's gm and slew current under that load.
    fixture = instance_values(ROOT / "benches" / "integrator.inc",
                              ["XCSP", "XC4P", "XC2P", "XCBP", "Cloadp"])
    feedback = (fixture["XCBP"] + fixture["XC4P"]) * unit
    fixture_beta = feedback / (feedback + fixture["XCSP"] * unit + ota_input)
    fixture_load = series(feedback, fixture["XCSP"] * unit + ota_input) \
        + fixture["XC2P"] * unit + fixture["Cloadp"] + capacitors.cmfb_open
    gm = fixture_load / (fixture_beta * step["tau_ns"] * 1e-9)
    slew_current = step["slew_v_per_us"] * 1e6 * fixture_load
    ota = Ota(gain=10 ** (gain["dc_gain_db"] / 20), gm=gm, slew_current=slew_current)

    model = LdiBiquad(capacitors, ota, ota, CLOCK[range_l], temperature, seed=SEED, noise=noise)
    blocks = {
        "ota_gain_db": gain["dc_gain_db"],
        "tau_ns": step["tau_ns"],
        "slew_v_per_us": step["slew_v_per_us"],
        "unit_ff": network["unit_ff"],
        "cp_ff": network["cp_ff"],
        "gm_ms": gm * 1e3,
        "slew_ua": slew_current * 1e6,
    }
    for suffix in ("1i", "1h", "2i", "2h"):
        blocks[f"folded_{suffix}_uv"] = network[f"folded_{suffix}_uv"]
    for name, value in units.items():
        blocks[f"{name}_units"] = value
    return model, blocks


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# MODEL BENCH
def model_bench():
    header, netlist, folder, range_l, temperature = environment()
    model, blocks = build_model(header, netlist, folder, range_l, temperature)
    print_figures(blocks)
    nominal = model.clock / 20

    started = time.process_time()
    ideal, peaking = ideal_corner(model.c, model.clock)
    quiet = model.without_noise()
    corner, reference, _ = find_corner(quiet, nominal, AMPLITUDE)
    passband = tone_gains(quiet, [model.clock / TONE_CLOCKS], AMPLITUDE)[0]
    spectrum = long_spectrum(model, model.clock / TONE_CLOCKS, AMPLITUDE, nominal)
    model_seconds = time.process_time() - started

    print_figures({
        "ideal_corner_khz": ideal / 1e3,
        "ideal_corner_ratio": ideal / nominal,
        "ideal_peaking_db": peaking,
        "dc_gain_db": 20 * np.log10(reference),
        "passband_db": 20 * np.log10(passband / reference),
        "snr_db": spectrum.snr_db,
        "sfdr_db": spectrum.sfdr_db,
        "output_noise_uv": spectrum.noise_uv,
        "model_cpu_s": model_seconds,
        "spice_cpu_s": child_cpu_seconds(),
    })
    write_curves(folder, quiet, nominal, reference, spectrum)
    print(f"corner_khz = {corner / 1e3:.4f}")


def write_curves(folder, quiet, nominal, reference, spectrum):
    """The magnitude response and the long spectrum, for the datasheet's plots."""
    frequencies = np.geomspace(0.05 * nominal, 4 * nominal, 48)
    gains = tone_gains(quiet, frequencies, AMPLITUDE) / reference
    np.savetxt(folder / "response.csv", np.column_stack([frequencies, 20 * np.log10(gains)]),
               delimiter=",", header="frequency_hz,gain_db", comments="")
    np.savetxt(folder / "spectrum.csv", np.column_stack([spectrum.frequencies, spectrum.levels_dbc]),
               delimiter=",", header="frequency_hz,level_dbc", comments="")


# AGREE BENCH
def transistor_tone(header, netlist, folder):
    """Gain of the transistor filter over the second tone period, sampled as the tone bench does."""
    before = child_cpu_seconds()
    simulate("benches/agree.sp", header, netlist, folder, [])
    seconds = child_cpu_seconds() - before
    try:
        plot = read_raw(folder / "agree.raw")
        instants = sample_instants()
        source = sample_at(plot["time"], plot["v(srcp)"] - plot["v(srcn)"], instants)
        output = sample_at(plot["time"], plot["v(outp)"] - plot["v(outn)"], instants)
        power_up = plot["v(pu)"]
        settled = plot["time"] >= 1 / TONE
        if not np.any(power_up[~settled] > 0.8) or np.any(power_up[settled] > 0.8):
            raise ToneError("pu was not asserted in the first tone period and low after it")
        return tone_gain_thd(source, output, 1).gain_db, seconds
    except (RawFileError, ToneError, KeyError) as error:
        raise BlockError(f"agree: {error}") from error


def sample_instants(clock=CLOCK[False]):
    # Each sample is taken 0.2 ns before p2 rises, when integrator 2 holds.
    return 1 / TONE + (0.5 / clock - 0.2e-9) + np.arange(TONE_CLOCKS) / clock


def model_tone(model):
    """Gain of the model over the second tone period, on the record of the transistor run."""
    clock = model.clock
    # C1 follows the source until p1d falls, 1 ns before p2 rises.
    inputs = (np.arange(2 * TONE_CLOCKS) + 0.5) / clock - 1e-9
    source = AMPLITUDE * np.sin(2 * np.pi * TONE * inputs)
    started = time.process_time()
    output = model.run(source)[TONE_CLOCKS:]
    seconds = time.process_time() - started
    reference = AMPLITUDE * np.sin(2 * np.pi * TONE * sample_instants(clock))
    return tone_gain_thd(reference, output, 1).gain_db, seconds


def agree_bench():
    header, netlist, folder, range_l, temperature = environment()
    if range_l:
        sys.exit("agree: the agreement is judged in range H only")
    model, blocks = build_model(header, netlist, folder, range_l, temperature)
    print_figures(blocks)
    transistor_db, transistor_seconds = transistor_tone(header, netlist, folder)
    model_db, model_seconds = model_tone(model)
    print_figures({
        "transistor_gain_db": transistor_db,
        "model_gain_db": model_db,
        "transistor_cpu_s": transistor_seconds,
        "model_cpu_s": model_seconds,
        "time_ratio": transistor_seconds / model_seconds,
    })
    print(f"error_db = {model_db - transistor_db:.4f}")


# NOISE BENCH
def density_at(network, frequency):
    return 1e9 * float(np.exp(np.interp(np.log(frequency), np.log(network.frequency),
                                        np.log(network.density))))


def noise_bench():
    """The estimate of each term from the recursion, and the model's own figure beside it."""
    header, netlist, folder, range_l, _ = environment()
    network = simulate_networks(header, netlist, folder)
    capacitors, _ = filter_capacitors(network)
    noise = read_networks(folder, network)
    clock = CLOCK[range_l]
    temperature = network["kelvin"]
    terms = estimate(capacitors, noise, clock, temperature)
    # The model's OTAs settle fully with infinite gain here. Their gain and settling move no term
    # by more than about 0.01 dB, and the OTA benches stay out of this one.
    model = LdiBiquad(capacitors, Ota(), Ota(), clock, temperature, noise=noise)
    modelled = model_terms(model)

    figures = {"unit_ff": network["unit_ff"], "cp_ff": network["cp_ff"],
               "kelvin": temperature}
    for suffix in ("1i", "1h", "2i", "2h"):
        figures[f"folded_{suffix}_uv"] = network[f"folded_{suffix}_uv"]
    figures["ota1_density_nv"] = density_at(noise.integrate1, 1e5)
    figures["ota2_density_nv"] = density_at(noise.integrate2, 1e5)
    worst = 0.0
    for term in TERMS:
        error = 10 * np.log10(modelled[term] / terms[term])
        worst = max(worst, abs(error))
        figures[f"{term}_uv"] = 1e6 * np.sqrt(terms[term])
        figures[f"model_{term}_uv"] = 1e6 * np.sqrt(modelled[term])
        figures[f"model_{term}_db"] = error
    for ota in ("ota1", "ota2"):
        total = sum(terms[term] for term in TERMS if term.startswith(ota))
        figures[f"{ota}_uv"] = 1e6 * np.sqrt(total)
    figures["model_input_uv"] = 1e6 * np.sqrt(sum(modelled.values()))
    figures["model_worst_db"] = worst
    print_figures(figures)
    print(f"input_uv = {1e6 * np.sqrt(sum(terms.values())):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agree", "noise"])
    bench = parser.parse_args().bench
    try:
        if bench == "model":
            model_bench()
        elif bench == "noise":
            noise_bench()
        else:
            agree_bench()
    except (BlockError, OSError, ValueError) as error:
        sys.exit(f"{bench}: {error}")


if __name__ == "__main__":
    main()
