import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge, schematic_names  # noqa: E402

EXTRACTED = """.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.65 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.4 as=0.2 ps=1.8 w=1.65 l=0.5
X2 a b g vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1.65 l=0.5
X3 g a sky130_fd_pr__cap_mim_m3_1 l=9.95 w=9.95
X4 g a sky130_fd_pr__cap_mim_m3_1 l=9.95 w=9.95
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.95 w=9.95
C0 a b 1.5e-15
.ends pair
"""

SCHEMATIC = """.subckt pair a b g vss
XMA b g a vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 m=2 mult=2 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ two fingers
XMB a b g vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ one finger
XC g a sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 m=2 mult=2 mf=2 $ two units
.ends
"""


def merged_devices():
    lines = merge(EXTRACTED.splitlines(keepends=True), schematic_names(SCHEMATIC.splitlines(keepends=True)))
    return lines, {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_parallel_fingers_become_one_named_instance():
    _, devices = merged_devices()
    first = devices["XMA"]
    assert first[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    parameters = dict(word.split("=") for word in first[6:])
    assert parameters["m"] == "2" and parameters["mult"] == "2"
    # Finger X1 is turned round, so its source area joins the drain side of X0.
    assert float(parameters["ad"]) == pytest.approx(0.2)
    assert float(parameters["as"]) == pytest.approx(0.5)
    assert float(parameters["ps"]) == pytest.approx(4.5)


def test_units_merge_and_unmatched_dummies_keep_a_name_of_their_own():
    _, devices = merged_devices()
    assert devices["XMB"][2] == "b"
    assert devices["XC"][1:4] == ["g", "a", "sky130_fd_pr__cap_mim_m3_1"]
    assert {"m=2", "mult=2", "mf=2"} <= set(devices["XC"])
    dummies = [name for name in devices if name.startswith("XD")]
    assert len(dummies) == 1 and devices[dummies[0]][1:3] == ["vss", "vss"]


def test_capacitors_and_subcircuit_lines_are_kept():
    lines, _ = merged_devices()
    assert "C0 a b 1.5e-15\n" in lines
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")


def test_multiplied_input_is_refused():
    with pytest.raises(ValueError):
        merge([".subckt t a b\n", "X0 a a b b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0 as=0 pd=0 ps=0 m=2\n",
               ".ends\n"])
    with pytest.raises(ValueError):
        merge([".subckt t a b\n", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=2\n", ".ends\n"])
