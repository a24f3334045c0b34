"""Block simulations that set the model's parameters, and the netlist's capacitor counts."""

import re
import resource
import subprocess
from pathlib import Path

from rakebaseband.figures import printed_figures

ROOT = Path(__file__).resolve().parents[1]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Leaf blocks that the decks take from the configured netlist, never from cells/.
BLOCKS = {"ota", "cmfb", "bias", "tgate", "clkbuf", "clkboost"}


class BlockError(RuntimeError):
    """A block simulation that failed or printed no usable figure."""


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# DECKS
def library_cells(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(),
                          re.MULTILINE | re.IGNORECASE))


def expand(path, cells, seen=()):
    """Deck lines with project includes inlined and the netlist's own cells left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (ROOT / words[1].strip("\"'")).resolve()
            defined = set(re.findall(r"^\.subckt\s+(\S+)", target.read_text(),
                                     re.MULTILINE | re.IGNORECASE))
            if defined and defined <= cells:
                continue
            if target in seen:
                raise BlockError(f"{target} includes itself")
            lines.extend(expand(target, cells, seen + (target,)))
        elif words[:2] == [".param", "range_l"]:
            # The header sets the range.
            continue
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist):
    cells = library_cells(netlist)
    missing = BLOCKS - cells
    if missing:
        raise BlockError(f"{netlist} holds no {', '.join(sorted(missing))}")
    body = expand(ROOT / deck, cells)
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def simulate(deck, header, netlist, folder, required, name=None):
    """Run one deck through ngspice in folder and return its printed figures."""
    folder = Path(folder)
    name = name or Path(deck).stem
    run = folder / f"{name}.sp"
    run.write_text(compose(deck, header, netlist))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    figures = printed_figures(result.stdout)
    missing = [key for key in required if key not in figures]
    if missing:
        raise BlockError(f"{name}: no {', '.join(missing)} in its log")
    return figures


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# NETLIST COUNTS
def array_units(path=ROOT / "cells" / "caparrays.spice"):
    """Unit MIMs of each array in the typed-out netlist, with their one geometry."""
    units, geometry, current = {}, set(), None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            units[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].upper().startswith("X"):
            if "sky130_fd_pr__cap_mim_m3_1" not in words or any(w.startswith("m=") for w in words):
                raise BlockError(f"{current}: not a single unit MIM: {line}")
            geometry.add(tuple(w for w in words if w.startswith(("w=", "l="))))
            units[current] += 1
    if len(geometry) != 1:
        raise BlockError(f"the arrays use {len(geometry)} unit geometries, not one")
    return units, geometry.pop()


def unit_geometry(path, name):
    """w= and l= of one MIM instance."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return tuple(w for w in words if w.startswith(("w=", "l=")))
    raise BlockError(f"{path}: no {name}")


def instance_values(path, names):
    """m= counts of MIM instances and values of plain capacitors, by instance name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        if words[0].upper().startswith("C"):
            values[words[0]] = spice_number(words[3])
        else:
            count = [w for w in words if w.startswith("m=")]
            values[words[0]] = int(count[0][2:]) if count else 1
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return values
