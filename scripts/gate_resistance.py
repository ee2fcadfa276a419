#!/usr/bin/env python3
"""Puts each device's poly gate resistance, as the layout script prints it, in series with its gate in a netlist."""

import argparse
import re
import sys
from pathlib import Path

# printed name: (model, gate net, a drain or source net that tells the device apart), for each cell
# the driver's diode and triode device sit on the decoupled bias node, where their gate resistance does nothing at rf
CELLS = {
    "pa_output": {
        "xin_out": ("sky130_fd_pr__nfet_01v8", "gate_out", "mid_out"),
        "xin_rep": ("sky130_fd_pr__nfet_01v8", "g_rep", "mid_rep"),
        "xcas_out": ("sky130_fd_pr__nfet_g5v0d10v5", "vcas", "d_out"),
        "xcas_rep": ("sky130_fd_pr__nfet_g5v0d10v5", "vcas", "d_rep"),
    },
    "pa_driver": {
        "xdrv": ("sky130_fd_pr__nfet_01v8", "gate", "d"),
    },
}
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class GateError(ValueError):
    pass


def read_resistances(text, devices):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise GateError(f"unreadable line {line!r}")
        values[match.group(1)] = float(match.group(2))
    missing = sorted(set(devices) - set(values))
    if missing:
        raise GateError(f"no gate resistance for {', '.join(missing)}")
    if any(value <= 0 for value in values.values()):
        raise GateError("a gate resistance is not positive")
    return values


def add_gate_resistors(netlist, resistances, devices):
    lines, found = [], set()
    for line in netlist.splitlines():
        fields = line.split()
        name = next((printed for printed, (model, gate, side) in devices.items()
                     if len(fields) > 5 and fields[5] == model and fields[2] == gate and side in (fields[1], fields[3])),
                    None)
        if name is None:
            lines.append(line)
            continue
        if name in found:
            raise GateError(f"two devices match {name}, merge the fingers first")
        found.add(name)
        inner = f"{fields[2]}_{name}"
        lines.append(f"rgate_{name} {fields[2]} {inner} {resistances[name]:.6g}")
        lines.append(" ".join(fields[:2] + [inner] + fields[3:]))
    missing = sorted(set(devices) - found)
    if missing:
        raise GateError(f"no device in the netlist for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("resistances", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        devices = CELLS[arguments.cell]
        text = add_gate_resistors(arguments.netlist.read_text(), read_resistances(arguments.resistances.read_text(), devices),
                                  devices)
    except (OSError, GateError) as error:
        sys.exit(f"gate_resistance: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
