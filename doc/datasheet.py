"""Fill doc/datasheet.in.md with the figures of the last signoff runs and write doc/datasheet.md."""

import argparse
import csv
import json
import re
import sys
import tomllib

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rakebaseband.figures import printed_figures, run_folder  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NO_OTA = {"switch", "bias_start"}
MODEL_BENCHES = {"model"}

# conditions of the start bench
ROW_CONDITIONS = {
    "startup_bias": "from the end of a 10 us supply ramp, rst_n released at its end",
    "startup_cm": "2 us after a 10 us supply ramp, rst_n released at its end",
    "startup_gates": "2 us after a 10 us supply ramp, rst_n released at its end",
}


def load_rows():
    rows = []
    for path in ("signoff/biquad.limits.toml", "signoff/biquad.toml"):
        with open(ROOT / path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def load_table(spec):
    """Worst figure, its place and the status of each row, keyed by the row's words."""
    table = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"table.md: unparsed line: {line}")
        table[cells[0]] = {"limit": cells[1], "worst": cells[2], "unit": cells[3], "where": cells[4],
                           "status": cells[7]}
    return table


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0].split(":")[-1])
    return keys


def pending_text():
    lines = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            lines.append(f"- {key}: {reason.strip()}")
    return "\n".join(lines)


def source(bench):
    if bench in MODEL_BENCHES:
        return "model"
    if bench == "agree":
        return "model and extracted OTA"
    if bench in ("ctrl", "flow"):
        return "logic"
    if bench in NO_OTA:
        return "schematic"
    return "extracted OTA"


def load_values(spec):
    """Every value that the runs gave each row, as (where, value) pairs keyed by the row's name."""
    values = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"values.csv: unparsed value in {record}")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def number(value):
    return f"{value:.4g}"


def spread(values):
    """Least, typical (tt, range H then L) and greatest over the corners, and mean and sigma over samples."""
    corners = [value for where, value in values if "sample" not in where]
    samples = [value for where, value in values if "sample" in where]
    typical = [value for where, value in values if where.startswith("tt ") and "sample" not in where]
    if not corners:
        corners = samples
    least = number(min(corners)) if corners else ""
    greatest = number(max(corners)) if corners else ""
    typical_text = " / ".join(number(value) for value in typical)
    if len(samples) > 1:
        mean = sum(samples) / len(samples)
        sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5
        sampled = f"{number(mean)}, {number(sigma)} ({len(samples)})"
    else:
        sampled = ""
    return least, typical_text, greatest, sampled


def sample_spread(spec, row):
    bench, name = row["figure"].split(".")
    samples = []
    for folder in sorted((spec / bench).glob("*_sample_*")):
        log = folder / "run.log"
        if not log.exists():
            raise SystemExit(f"missing run: {log}")
        samples.append(printed_figures(log.read_text())[name])
    if len(samples) < 2:
        raise SystemExit(f"{row['name']}: fewer than two samples in {spec / bench}")
    mean = sum(samples) / len(samples)
    sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5
    return f"{number(mean)}, {number(sigma)} ({len(samples)})"


def rows_table(spec):
    table = load_table(spec)
    values = load_values(spec)
    pending = pending_keys()
    lines = ["| Row | Limit | Min | Typ | Max | Mean, sigma (samples) | Worst figure | Where | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in load_rows():
        found = table.get(row["about"])
        if found is None:
            raise SystemExit(f"table.md has no row '{row['about']}'")
        bench = row["figure"].split(".")[0]
        worst = f"{found['worst']} {found['unit']}".strip() if found["worst"] else "no figure"
        if found["status"].startswith("met"):
            status = "met"
        elif row["name"] in pending:
            status = "pending" if not row.get("stretch") else "unmet (stretch)"
        else:
            status = found["status"]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        limit = f"{found['limit']} {found['unit']}".strip()
        if row["name"] in ROW_CONDITIONS:
            limit = f"{limit}, {ROW_CONDITIONS[row['name']]}"
        least, typical, greatest, sampled = spread(values.get(row["name"], []))
        if row.get("statistic"):
            # values.csv holds the band of such a row, so the samples come from their runs
            sampled = sample_spread(spec, row)
        lines.append(f"| {name} | {limit} | {least} | {typical} | {greatest} | {sampled} | {worst} | "
                     f"{found['where']} | {source(bench)} | {status} |")
    return "\n".join(lines)


def figures(spec, bench, corner, range_l, log_name="run.log"):
    try:
        log = run_folder(spec / bench, corner, range_l) / log_name
    except FileNotFoundError as error:
        raise SystemExit(str(error))
    if not log.exists():
        raise SystemExit(f"missing run: {log}")
    return printed_figures(log.read_text())


def ota_table(spec):
    lines = ["| Corner | Range | DC gain (dB) | Loop crossover (MHz) | pm_diff (°) | pm_cmfb (°) | "
             "Slew (V/us) | Settling tau (ns) | 0.1% settling (ns) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for range_l, name in ((0, "H"), (1, "L")):
            ac = figures(spec, "ota_ac", corner, range_l)
            loop = figures(spec, "loop", corner, range_l)
            settle = figures(spec, "settle", corner, range_l)
            slew = figures(spec, "slew", corner, range_l)["slew_v_per_us"] if range_l == 0 else None
            lines.append(f"| {corner} | {name} | {ac['dc_gain_db']:.1f} | {loop['fc_diff_mhz']:.0f} | "
                         f"{loop['pm_diff_deg']:.1f} | {loop['pm_cmfb_deg']:.1f} | "
                         f"{'' if slew is None else f'{slew:.0f}'} | {settle['tau_ns']:.2f} | {settle['t_ns']:.1f} |")
    return "\n".join(lines)


NOISE_TERMS = (("ota1_integrating_uv", "OTA 1 integrating"), ("ota1_holding_uv", "OTA 1 holding"),
               ("ota1_band_uv", "OTA 1 in band"), ("ota2_integrating_uv", "OTA 2 integrating"),
               ("ota2_holding_uv", "OTA 2 holding"), ("ota2_band_uv", "OTA 2 in band"),
               ("gates_uv", "Floating gates"), ("ktc_uv", "kT/C"))


def noise_table(spec, range_l):
    lines = ["| Corner | " + " | ".join(f"{name} (uV)" for _, name in NOISE_TERMS) +
             " | Total (uV) | Model total (uV) | Worst model term (dB) |",
             "|---|" + "---|" * (len(NOISE_TERMS) + 3)]
    for corner in CORNERS:
        noise = figures(spec, "noise", corner, range_l, "command.log")
        terms = " | ".join(f"{noise[key]:.1f}" for key, _ in NOISE_TERMS)
        lines.append(f"| {corner} | {terms} | {noise['input_uv']:.1f} | {noise['model_input_uv']:.1f} | "
                     f"{noise['model_worst_db']:+.3f} |")
    return "\n".join(lines)


# FIGURE OF MERIT
# P/(N fc DR), with DR the full-scale rms (800 mVpp differential) over the input-referred noise.
FULL_SCALE_RMS = 0.4 / 2 ** 0.5
ORDER = 2
CORNER_HZ = {0: 1e6, 1: 250e3}


def merit_table(spec, spec_low):
    lines = ["| Range | Power at tt (mW) | Noise at tt (uV) | DR at tt (dB) | FOM at tt (fJ) | "
             "Worst noise (uV) | FOM with the worst noise (fJ) |", "|---|---|---|---|---|---|---|"]
    for range_l, name, folder in ((0, "H", spec), (1, "L", spec_low)):
        power = figures(spec, "power", "tt", range_l)["total_mw"] * 1e-3
        typical = figures(folder, "noise", "tt", range_l, "command.log")["input_uv"] * 1e-6
        worst = max(figures(folder, "noise", corner, range_l, "command.log")["input_uv"]
                    for corner in CORNERS) * 1e-6
        merit = [power / (ORDER * CORNER_HZ[range_l] * FULL_SCALE_RMS / noise) for noise in (typical, worst)]
        dynamic_range = 20 * np.log10(FULL_SCALE_RMS / typical)
        lines.append(f"| {name} | {power * 1e3:.3f} | {typical * 1e6:.1f} | {dynamic_range:.1f} | "
                     f"{merit[0] * 1e15:.0f} | {worst * 1e6:.1f} | {merit[1] * 1e15:.0f} |")
    return "\n".join(lines)


def power_table(spec):
    lines = ["| Block | Range H (mW) | Range L (mW) |", "|---|---|---|"]
    high = figures(spec, "power", "tt", 0)
    low = figures(spec, "power", "tt", 1)
    for key, name in (("ota1_mw", "OTA 1"), ("ota2_mw", "OTA 2"), ("bias_mw", "Bias"),
                      ("clocks_mw", "Phase buffers"), ("boost_mw", "Boosted drivers"), ("total_mw", "Total")):
        lines.append(f"| {name} | {high[key]:.3f} | {low[key]:.3f} |")
    return "\n".join(lines)


def model_table(spec):
    lines = ["| Corner | Corner H (kHz) | Corner L (kHz) | Model minus transistors at 250 kHz, H (dB) | "
             "SNR to fs/20, H (dB) | SFDR, H (dB) | Transistor time over model time |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        high = figures(spec, "model", corner, 0, "command.log")
        low = figures(spec, "model", corner, 1, "command.log")
        agree = figures(spec, "agree", corner, 0, "command.log")
        lines.append(f"| {corner} | {high['corner_khz']:.1f} | {low['corner_khz']:.2f} | {agree['error_db']:+.4f} | "
                     f"{high['snr_db']:.1f} | {high['sfdr_db']:.1f} | {agree['time_ratio']:.0f} |")
    return "\n".join(lines)


def ideal_text(spec):
    high = figures(spec, "model", "tt", 0, "command.log")
    low = figures(spec, "model", "tt", 1, "command.log")
    return (f"{high['ideal_corner_khz']:.2f} kHz in range H and {low['ideal_corner_khz']:.2f} kHz in range L, "
            f"{high['ideal_corner_ratio']:.4f} times fs/20, with {high['ideal_peaking_db']:.3f} dB of peaking")


def offset_text(spec):
    samples = []
    for folder in sorted((spec / "offset").glob("tt_range_l_0_sample_*")):
        values = printed_figures((folder / "run.log").read_text())
        samples.append(values["output_mv"])
    if not samples:
        raise SystemExit("no offset samples")
    mean = sum(samples) / len(samples)
    sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5
    return (f"{len(samples)} fixed-seed mismatch samples at tt in range H give output offsets from "
            f"{min(samples):.1f} mV to {max(samples):.1f} mV, mean {mean:.1f} mV and sigma {sigma:.1f} mV, "
            f"so a 3 sigma band of {mean - 3 * sigma:.1f} mV to {mean + 3 * sigma:.1f} mV")


def area_figures():
    """Drawn area of the OTA core and the filter's MIM unit count, for the area estimate."""
    report = json.loads((ROOT / "build" / "signoff" / "ota" / "report.json").read_text())
    area = report["figures"]["ota.area_um2"]
    units = {}
    name = None
    for line in (ROOT / "cells" / "caparrays.spice").read_text().splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            units[name] = 0
        elif line.startswith("XU") and name:
            units[name] += 1
    instances = re.findall(r"^X\S+ \S+ \S+ \S+ (cap_\w+)", (ROOT / "cells" / "biquad.spice").read_text(), re.MULTILINE)
    if not instances:
        raise SystemExit("no capacitor arrays found in cells/biquad.spice")
    return area, sum(units[instance] for instance in instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "biquad" / "spec")
    parser.add_argument("--spec-low", type=Path, default=ROOT / "build" / "datasheet" / "noise_l" / "spec",
                        help="noise runs in range L, which no row of the main run holds")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet.in.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()

    area, units = area_figures()
    pitch = 11.6
    estimate = 2 * area + units * pitch ** 2
    fields = {
        "rows": rows_table(arguments.spec),
        "pending": pending_text(),
        "ota": ota_table(arguments.spec),
        "noise": noise_table(arguments.spec, 0),
        "noise_low": noise_table(arguments.spec_low, 1),
        "merit": merit_table(arguments.spec, arguments.spec_low),
        "power": power_table(arguments.spec),
        "offset": offset_text(arguments.spec),
        "model": model_table(arguments.spec),
        "ideal": ideal_text(arguments.spec),
        "ota_area": f"{area:,.0f}",
        "units": str(units),
        "array_area": f"{units * pitch ** 2:,.0f}",
        "core_estimate": f"{estimate:,.0f}",
    }
    text = arguments.template.read_text()
    for key, value in fields.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise SystemExit(f"unfilled fields: {left}")
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
