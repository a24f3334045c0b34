import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from rakebaseband.figures import printed_figures  # noqa: E402


def test_figure_lines_are_read_and_other_lines_left_out():
    log = "Doing analysis at TEMP = 85.000000\ninput_uv = 148.92\n  cp_ff=917.06\nx = 1.2V\nt = -1e-9\n"
    assert printed_figures(log) == {"input_uv": 148.92, "cp_ff": 917.06, "t": -1e-9}


def test_last_line_of_a_name_wins():
    assert printed_figures("gain = 1\ngain = 2\n") == {"gain": 2.0}
