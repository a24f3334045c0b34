"""gm/ID tables from a DC sweep of one device."""

import csv
from dataclasses import dataclass

import numpy as np


class GmIdError(ValueError):
    """A sweep or table that cannot give a gm/ID characterisation."""


COLUMNS = ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat")


@dataclass
class GmIdTable:
    vgs: np.ndarray              # magnitude of VGS, V
    id_per_um: np.ndarray        # drain current per um of width, A/um
    gm_id: np.ndarray            # 1/V
    gm_gds: np.ndarray           # intrinsic gain
    ft_ghz: np.ndarray           # gm / (2 pi Cgg)
    vdsat: np.ndarray            # V

    def rows(self):
        return zip(*(getattr(self, name) for name in COLUMNS))


def extract(vgs, drain_current, gm, gds, cgg, width_um, vdsat):
    """Build a table from the operating-point vectors of a VGS sweep at fixed VDS.

    Magnitudes are taken, so a PMOS sweep reads like an NMOS one. Points with no current
    or no transconductance (below the model's floor) are dropped.
    """
    arrays = [np.abs(np.asarray(value, dtype=float))
              for value in (vgs, drain_current, gm, gds, cgg, vdsat)]
    size = arrays[0].size
    if size < 3 or any(array.shape != (size,) for array in arrays):
        raise GmIdError("sweep vectors must be one-dimensional, of equal length, with 3 points or more")
    if width_um <= 0:
        raise GmIdError(f"width must be positive, not {width_um}")
    vgs, drain_current, gm, gds, cgg, vdsat = arrays
    if not np.all(np.isfinite(np.concatenate(arrays))):
        raise GmIdError("sweep holds values that are not finite")
    if np.any(np.diff(vgs) <= 0):
        raise GmIdError("VGS magnitude must increase through the sweep")

    keep = (drain_current > 1e-15) & (gm > 1e-15) & (gds > 0) & (cgg > 0)
    if keep.sum() < 3:
        raise GmIdError("fewer than 3 points carry current")
    return GmIdTable(
        vgs=vgs[keep],
        id_per_um=drain_current[keep] / width_um,
        gm_id=gm[keep] / drain_current[keep],
        gm_gds=gm[keep] / gds[keep],
        ft_ghz=gm[keep] / (2 * np.pi * cgg[keep]) / 1e9,
        vdsat=vdsat[keep],
    )


def at_gm_id(table, target):
    """Every column at one gm/ID, interpolated on the strong-inversion side of the peak."""
    peak = int(np.argmax(table.gm_id))
    gm_id = table.gm_id[peak:]
    if not gm_id[-1] <= target <= gm_id[0]:
        raise GmIdError(
            f"gm/ID {target} lies outside the table's {gm_id[-1]:.2f} to {gm_id[0]:.2f}")
    # gm/ID falls as VGS rises, so interpolate on the reversed arrays
    order = slice(None, None, -1)
    return {name: float(np.interp(target, gm_id[order], getattr(table, name)[peak:][order]))
            for name in COLUMNS}


def write_csv(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table.rows():
            writer.writerow([f"{value:.6g}" for value in row])


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise GmIdError(f"{path}: {error.strerror}") from None
    if not rows or tuple(rows[0]) != COLUMNS:
        raise GmIdError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise GmIdError(f"{path}: garbled number") from None
    if values.ndim != 2 or values.shape[1] != len(COLUMNS) or values.shape[0] < 3:
        raise GmIdError(f"{path}: too few rows, or rows of the wrong length")
    return GmIdTable(*(values[:, index] for index in range(len(COLUMNS))))
