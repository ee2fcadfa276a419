#!/usr/bin/env python3
"""Merges the parallel fingers of a Magic-extracted netlist into one device each, keeping every capacitor.

A per-finger netlist of the drawn core simulates several times slower than its schematic. Fingers of one transistor
share their nets, model, length and finger width, so they are written as one instance with the summed width, finger
count and junctions. Dummies with gate, drain and source on one net carry no current and are dropped. Resistors stay
as drawn, because m on the kit's fixed-width resistor wrappers does not reach the element inside them.
"""

import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS_MODEL = re.compile(r"^sky130_fd_pr__(?:nfet|pfet)_")
WIDEST_INSTANCE_UM = 1000.0


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    tokens = line.split()
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise NetlistError(f"instance without nets and model: {line!r}")
    name, nets, model = tokens[0], tokens[1:split - 1], tokens[split - 1]
    parameters = {}
    for token in tokens[split:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"garbled parameter {token!r} in {line!r}")
        parameters[key.lower()] = number(value)
    return name, nets, model, parameters


def merge_key(nets, model, parameters):
    if MOS_MODEL.match(model):
        if len(nets) != 4 or "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"transistor needs four nets, w and l: {model} {nets}")
        drain, gate, source, body = nets
        fingers = parameters.get("nf", 1.0)
        finger_width = round(parameters["w"] / fingers, 4)
        return ("mos", model, round(parameters["l"], 4), finger_width, gate, body, tuple(sorted((drain, source))))
    return None


def shorted_dummy(nets, model):
    return bool(MOS_MODEL.match(model)) and nets[0] == nets[1] == nets[2]


def format_value(value):
    return f"{value:.6g}"


def merged_mos(name, group):
    first_nets = group[0][0]
    drain, gate, source, body = first_nets
    totals = {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for nets, parameters in group:
        swapped = nets[0] != drain
        totals["w"] += parameters["w"]
        totals["nf"] += parameters.get("nf", 1.0)
        totals["ad"] += parameters.get("as" if swapped else "ad", 0.0)
        totals["as"] += parameters.get("ad" if swapped else "as", 0.0)
        totals["pd"] += parameters.get("ps" if swapped else "pd", 0.0)
        totals["ps"] += parameters.get("pd" if swapped else "ps", 0.0)

    # the kit has no model bin for one wide thick-oxide instance, so a wide device is split into equal copies
    copies = 1
    fingers = int(round(totals["nf"]))
    while totals["w"] / copies > WIDEST_INSTANCE_UM or fingers % copies:
        copies += 1
        if copies > fingers:
            raise NetlistError(f"{name}: {fingers} fingers of {totals['w']} um cannot be split into equal copies")
    each = {key: value / copies for key, value in totals.items()}
    length = group[0][1]["l"]
    text = (f"{name} {drain} {gate} {source} {body} {{model}} w={format_value(each['w'])} l={format_value(length)} "
            f"nf={int(round(each['nf']))} ad={format_value(each['ad'])} as={format_value(each['as'])} "
            f"pd={format_value(each['pd'])} ps={format_value(each['ps'])}")
    return text + (f" m={copies}" if copies > 1 else "")


def merge(text):
    lines = logical_lines(text)
    output, groups, order = [], {}, []
    inside = False
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                model, group, name = groups[key]
                output.append(merged_mos(name, group).replace("{model}", model))
            groups, order, inside = {}, [], False
            output.append(line)
            continue
        if not line.strip() or line.startswith("*") or not inside:
            output.append(line)
            continue
        if line[0] in "Xx":
            name, nets, model, parameters = split_instance(line)
            if shorted_dummy(nets, model):
                continue
            key = merge_key(nets, model, parameters)
            if key is None:
                output.append(line)
                continue
            if key not in groups:
                groups[key] = (model, [], name)
                order.append(key)
            groups[key][1].append((nets, parameters))
            continue
        if line[0] in "CcRr":
            fields = line.split()
            if len(fields) == 4:
                number(fields[3])
            elif line[0] in "Rr" and len(fields) >= 5 and "=" not in fields[3]:
                # a kit metal resistor: model, then its width and length
                parameters = dict(field.partition("=")[::2] for field in fields[4:])
                if any(not key or not value for key, value in parameters.items()) or not {"w", "l"} <= set(parameters):
                    raise NetlistError(f"garbled element: {line!r}")
                for value in parameters.values():
                    number(value)
            else:
                raise NetlistError(f"garbled element: {line!r}")
            output.append(line)
            continue
        raise NetlistError(f"unexpected line: {line!r}")
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if not any(line.lower().startswith(".subckt") for line in output):
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = merge(arguments.source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(f"* written by scripts/merge_fingers.py from {arguments.source}\n" + text)


if __name__ == "__main__":
    main()
