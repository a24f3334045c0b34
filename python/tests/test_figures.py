import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from rakebaseband.figures import printed_figures, run_folder  # noqa: E402


def test_figure_lines_are_read_and_other_lines_left_out():
    log = "Doing analysis at TEMP = 85.000000\ninput_uv = 148.92\n  cp_ff=917.06\nx = 1.2V\nt = -1e-9\n"
    assert printed_figures(log) == {"input_uv": 148.92, "cp_ff": 917.06, "t": -1e-9}


def test_last_line_of_a_name_wins():
    assert printed_figures("gain = 1\ngain = 2\n") == {"gain": 2.0}


def test_run_folder_takes_either_name(tmp_path):
    (tmp_path / "tt_range_l_0").mkdir()
    (tmp_path / "ss_hot_range_l_1.0").mkdir()
    assert run_folder(tmp_path, "tt", 0) == tmp_path / "tt_range_l_0"
    assert run_folder(tmp_path, "ss_hot", 1) == tmp_path / "ss_hot_range_l_1.0"


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "tt_range_l_1").mkdir()
    with pytest.raises(FileNotFoundError):
        run_folder(tmp_path, "tt", 0)
