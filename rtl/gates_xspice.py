"""Type a Yosys JSON netlist of generic gates out as an ngspice subcircuit of XSPICE digital models,
followed by the kit standard cells that drive its outputs in the benches."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

GATES = {
    "$_AND_": "d_and",
    "$_NAND_": "d_nand",
    "$_OR_": "d_or",
    "$_NOR_": "d_nor",
    "$_XOR_": "d_xor",
    "$_XNOR_": "d_xnor",
}

# clock, then the set and reset pins of d_dff (both active high)
FLOPS = {
    "$_DFF_P_": ("null", "null"),
    "$_DFF_PN0_": ("null", "reset"),
    "$_DFF_PN1_": ("reset", "null"),
}

MODELS = """\
.model {top}_in adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p
.model {top}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=200p t_fall=200p
.model {top}_d_and d_and rise_delay=10p fall_delay=10p
.model {top}_d_nand d_nand rise_delay=10p fall_delay=10p
.model {top}_d_or d_or rise_delay=10p fall_delay=10p
.model {top}_d_nor d_nor rise_delay=10p fall_delay=10p
.model {top}_d_xor d_xor rise_delay=10p fall_delay=10p
.model {top}_d_xnor d_xnor rise_delay=10p fall_delay=10p
.model {top}_d_inverter d_inverter rise_delay=10p fall_delay=10p
.model {top}_d_dff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model {top}_d_pullup d_pullup
.model {top}_d_pulldown d_pulldown
"""

KIT_NETLIST = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def port_bits(module, direction):
    """Each bit of the ports of one direction, in port order, with its analog pin name."""
    bits = []
    for port, info in module["ports"].items():
        if info["direction"] != direction:
            continue
        for index, bit in enumerate(info["bits"]):
            bits.append((bit, port if len(info["bits"]) == 1 else f"{port}_{index}"))
    return bits


def kit_cells(names):
    """The kit's transistor netlists of the named standard cells."""
    if "PDK_ROOT" not in os.environ:
        sys.exit("gates_xspice: PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT_NETLIST
    text = path.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*", text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            sys.exit(f"gates_xspice: {name} is not in {path}")
        cells.append(match.group(0))
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--reset", required=True, help="active-low asynchronous reset port")
    parser.add_argument("--cells", nargs="*", default=["sky130_fd_sc_hd__buf_2"],
                        help="kit standard cells to copy in after the subcircuit, for the benches' output drivers")
    args = parser.parse_args()

    module = json.loads(Path(args.netlist).read_text())["modules"][args.top]
    inputs = port_bits(module, "input")
    outputs = port_bits(module, "output")
    if not inputs or not outputs:
        sys.exit(f"gates_xspice: {args.top} needs inputs and outputs")
    names = {bit: f"{pin}_d" for bit, pin in inputs + outputs if not isinstance(bit, str)}
    if len(names) != len(inputs) + len(outputs):
        sys.exit(f"gates_xspice: two ports of {args.top} share a net or hold a constant")
    if f"{args.reset}_d" not in names.values():
        sys.exit(f"gates_xspice: {args.reset} is not an input of {args.top}")

    def node(bits):
        bit = bits[0]
        if bit == "1":
            return "high"
        if bit == "0":
            return "low"
        return names.get(bit, f"n{bit}")

    # GATES AND FLOPS
    lines = []
    for index, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        pins = cell["connections"]
        if kind in GATES:
            lines.append(f"A{index} [{node(pins['A'])} {node(pins['B'])}] {node(pins['Y'])} "
                         f"{args.top}_{GATES[kind]}")
        elif kind == "$_NOT_":
            lines.append(f"A{index} {node(pins['A'])} {node(pins['Y'])} {args.top}_d_inverter")
        elif kind in FLOPS:
            set_pin, reset_pin = FLOPS[kind]
            lines.append(f"A{index} {node(pins['D'])} {node(pins['C'])} {set_pin} {reset_pin} "
                         f"{node(pins['Q'])} nq{index} {args.top}_d_dff")
        else:
            sys.exit(f"gates_xspice: no XSPICE model for {kind}")
    text = "\n".join(lines)

    # SUBCIRCUIT
    pins = [pin for _, pin in inputs + outputs]
    body = [f".subckt {args.top} {' '.join(pins)}",
            f"Ain [{' '.join(pin for _, pin in inputs)}] "
            f"[{' '.join(pin + '_d' for _, pin in inputs)}] {args.top}_in",
            f"Aout [{' '.join(pin + '_d' for _, pin in outputs)}] "
            f"[{' '.join(pin for _, pin in outputs)}] {args.top}_out",
            f"Areset {args.reset}_d reset {args.top}_d_inverter"]
    if re.search(r"\bhigh\b", text):
        body.append(f"Ahigh high {args.top}_d_pullup")
    if re.search(r"\blow\b", text):
        body.append(f"Alow low {args.top}_d_pulldown")
    body += [text, MODELS.format(top=args.top).rstrip(), ".ends", ""]

    # KIT CELLS
    body += [cell + "\n" for cell in kit_cells(args.cells)]
    Path(args.output).write_text("\n".join(body))


if __name__ == "__main__":
    main()
