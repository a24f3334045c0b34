#!/usr/bin/env python3
"""Print a device's figures at a chosen gm/ID from the tables in build/sizing/."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rakebaseband import gmid                       # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=("nfet", "pfet"))
    parser.add_argument("length", type=float, help="channel length in um")
    parser.add_argument("corner")
    parser.add_argument("--gmid", type=float, required=True, help="target gm/ID in 1/V")
    parser.add_argument("--current", type=float, help="drain current in uA, to give a width")
    arguments = parser.parse_args()

    path = ROOT / "build" / "sizing" / f"gmid_{arguments.device}_l{arguments.length:g}_{arguments.corner}.csv"
    point = gmid.at_gm_id(gmid.read_csv(path), arguments.gmid)
    print(f"{arguments.device} L {arguments.length:g} {arguments.corner} at gm/ID {arguments.gmid:g}:")
    print(f"  vgs {point['vgs']:.3f} V, vdsat {point['vdsat']:.3f} V, "
          f"ID/W {point['id_per_um'] * 1e6:.3f} uA/um, gm/gds {point['gm_gds']:.1f}, "
          f"fT {point['ft_ghz']:.2f} GHz")
    if arguments.current:
        width = arguments.current * 1e-6 / point["id_per_um"]
        print(f"  width for {arguments.current:g} uA: {width:.2f} um")


if __name__ == "__main__":
    main()
