import os
import re
import subprocess
from pathlib import Path

import pytest

UNITS = 16
COPIES = 100
SEED = 17

# The kit ships two model sets. The ngspice set scales the MIM's mismatch with mf, the combined
# set (which signoff simulates) with mult, so a MIM of N units carries both.
MODEL_SETS = {
    "ngspice": {"files": ["ngspice/r+c/res_typical__cap_typical.spice",
                          "ngspice/r+c/res_typical__cap_typical__lin.spice",
                          "ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice"],
                "parameters": ".param mc_mm_switch=1",
                "read": "mf", "ignored": "mult"},
    "combined": {"files": ["combined/continuous/parameters_fet_tt.spice",
                           "combined/continuous/parameters_res_nom.spice",
                           "combined/continuous/parameters_cap_nom.spice",
                           "combined/continuous/models_global.spice",
                           "combined/continuous/models_capacitors.spice"],
                 "parameters": ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
                               "mismatch_factor=1",
                 "read": "mult", "ignored": "mf"},
}


def model_files(model_set):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's MIM models cannot be found")
    files = [Path(root) / "sky130A" / "libs.tech" / name for name in MODEL_SETS[model_set]["files"]]
    for path in files:
        if not path.is_file():
            pytest.fail(f"missing kit file {path}")
    return files


def deck(model_set):
    ways = {"project": f"m={UNITS} mult={UNITS} mf={UNITS}",
            "ignored": f"m={UNITS} {MODEL_SETS[model_set]['ignored']}={UNITS}"}
    lines = [f"MIM mismatch, {model_set} models: one multiplied instance against separate units"]
    lines += [f'.include "{path}"' for path in model_files(model_set)]
    lines += [MODEL_SETS[model_set]["parameters"], f".option seed={SEED}", "Vin in 0 dc 0 ac 1"]
    for copy in range(COPIES):
        for way, multiplier in ways.items():
            lines += [f"X{way}{copy} in {way}{copy} sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 {multiplier}",
                      f"V{way}{copy} {way}{copy} 0 0"]
        lines += [f"Xseparate{copy}_{index} in separate{copy} sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95"
                  for index in range(UNITS)]
        lines.append(f"Vseparate{copy} separate{copy} 0 0")
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6"]
    for way in list(ways) + ["separate"]:
        lines.append(f"let {way} = vector({COPIES})")
        lines += [f"let {way}[{copy}] = abs(imag(v{way}{copy}#branch)) / (2 * pi * 1e6)" for copy in range(COPIES)]
        lines.append(f"let {way}_sigma = sqrt(mean(({way} - mean({way}))^2)) / mean({way})")
        lines.append(f'echo "{way}_sigma = $&{way}_sigma"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module", params=list(MODEL_SETS))
def spreads(request, tmp_path_factory):
    path = tmp_path_factory.mktemp(request.param) / "spread.sp"
    path.write_text(deck(request.param))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = dict(re.findall(r"^(\w+)_sigma = ([0-9.eE+-]+)", result.stdout, re.MULTILINE))
    if result.returncode != 0 or set(figures) != {"project", "ignored", "separate"}:
        pytest.fail(f"ngspice run failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {way: float(value) for way, value in figures.items()}


def test_project_multipliers_spread_as_separate_units(spreads):
    # 100 copies estimate each sigma within about 7%, so 25% apart is a real difference.
    assert spreads["project"] == pytest.approx(spreads["separate"], rel=0.25)


def test_the_other_multiplier_alone_draws_one_unit(spreads):
    # One draw scaled by m keeps a single unit's relative spread, sqrt(16) = 4 times too wide.
    assert spreads["ignored"] == pytest.approx(4 * spreads["separate"], rel=0.35)
