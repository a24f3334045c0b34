"""Gain, THD and output DC of the biquad's 250 kHz tone from the samples the filter holds each clock."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rakebaseband.rawfile import RawFileError, read_raw  # noqa: E402
from rakebaseband.tone import ToneError, sample_at, tone_gain_thd  # noqa: E402

CLOCK_PERIOD = 50e-9
TONE_PERIOD = 4e-6
SETTLE_PERIODS = 1
MEASURED_PERIODS = 4

# Integrator 2 settles in p2 and holds through p1, so each sample is taken
# 0.2 ns before p2 rises, after p1d has fallen.
SAMPLE_PHASE = CLOCK_PERIOD / 2 - 0.2e-9


def check_power_up(time, power_up):
    # A controller that failed to load leaves pu low, and the filter then runs without its
    # power-up state. Require pu asserted during the first tone period and low after it.
    settled = time >= SETTLE_PERIODS * TONE_PERIOD
    threshold = 0.8
    if not np.any(power_up[~settled] > threshold) or np.any(power_up[settled] > threshold):
        raise ToneError("pu was not asserted in the first tone period and low after it")


def main():
    if os.environ.get("SIGNOFF_RANGE_L", "0") not in ("0", "0.0"):
        sys.exit("tone_post: the tone is judged in range H only")
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        plot = read_raw(run_folder / "tone.raw")
        time = plot["time"]
        output = plot["v(outp)"] - plot["v(outn)"]
        source = plot["v(srcp)"] - plot["v(srcn)"]
        check_power_up(time, plot["v(pu)"])

        clocks = round(MEASURED_PERIODS * TONE_PERIOD / CLOCK_PERIOD)
        instants = SETTLE_PERIODS * TONE_PERIOD + SAMPLE_PHASE + CLOCK_PERIOD * np.arange(clocks)
        result = tone_gain_thd(sample_at(time, source, instants),
                               sample_at(time, output, instants),
                               MEASURED_PERIODS)
    except (RawFileError, ToneError, KeyError) as error:
        sys.exit(f"tone_post: {error}")

    print(f"gain_db = {result.gain_db:.4f}")
    print(f"thd_dbc = {result.thd_dbc:.2f}")
    print(f"output_dc_mv = {1e3 * result.dc:.4f}")


if __name__ == "__main__":
    main()
