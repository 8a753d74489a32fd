#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import OrderedDict

DEFAULT_INPUT = "build/extracted/magic/comp_bank.spice"
DEFAULT_OUTPUT = "build/extracted/comp_bank_merged.spice"

# The kit's MOS wrappers pass m to PSP's MULT, which scales every current, charge and
# noise source, junctions included.
MERGED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION_PARAMETERS = ("as", "ad", "ps", "pd")
MOS_TERMINALS = 4
HEADER = "* Written by scripts/merge_extracted.py"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


class NetlistError(Exception):
    pass


def spice_value(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def format_value(value):
    if value == int(value) and abs(value) < 1e15:
        return str(int(value))
    return f"{value:.10g}"


# READING
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_instance(number, line):
    tokens = line.split()
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise NetlistError(f"line {number}: instance '{tokens[0]}' has no nets or no model")
    parameters = []
    for token in tokens[split:]:
        name, _, value = token.partition("=")
        if not name or not value:
            raise NetlistError(f"line {number}: bad parameter '{token}'")
        parameters.append((name.lower(), value))
    return {"line": number, "name": tokens[0], "nets": tokens[1:split - 1],
            "model": tokens[split - 1].lower(), "parameters": parameters}


# GROUPING
def merge_key(scope, device):
    where = f"line {device['line']}"
    if len(device["nets"]) != MOS_TERMINALS:
        raise NetlistError(f"{where}: {device['model']} needs {MOS_TERMINALS} nets")
    values = dict(device["parameters"])
    if len(values) != len(device["parameters"]):
        raise NetlistError(f"{where}: a parameter is given twice")
    for name in ("w", "l", "m") + JUNCTION_PARAMETERS:
        if name in values:
            values[name] = spice_value(values[name], where)
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{where}: {device['name']} has no w or l")
    device["values"] = values

    # The wrapper computes the junctions itself when as is zero, and PSP clips ps and pd
    # less the finger width at zero, so fingers on either side of these limits stay apart.
    width = values["w"]
    limits = (values.get("as", 0.0) > 1e-50,
              values.get("ps", 0.0) >= width, values.get("pd", 0.0) >= width)
    others = tuple(sorted((name, value) for name, value in values.items()
                          if name not in JUNCTION_PARAMETERS and name != "m"))
    return (scope, device["model"], tuple(device["nets"]), others, limits)


def merged_line(group):
    if len(group) == 1:
        return group[0]["text"]
    first = group[0]
    units = [device["values"].get("m", 1.0) for device in group]
    total = sum(units)
    replaced = {"m": format_value(total)}
    for name in JUNCTION_PARAMETERS:
        if name in first["values"]:
            area = sum(unit * device["values"][name] for unit, device in zip(units, group))
            replaced[name] = format_value(area / total)
    parameters = [(name, replaced.pop(name, value)) for name, value in first["parameters"]]
    parameters += list(replaced.items())
    fields = [first["name"], *first["nets"], first["model"]]
    fields += [f"{name}={value}" for name, value in parameters]
    return " ".join(fields)


# MERGING
def merge(text, source):
    output = []
    groups = OrderedDict()
    scope = None
    devices = 0
    if text.startswith(HEADER):
        raise NetlistError("already written by scripts/merge_extracted.py, not an extraction")
    for number, line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if scope is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {scope}")
            scope = line.split()[1] if len(line.split()) > 1 else ""
        elif word == ".ends":
            if scope is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            scope = None
        if word.startswith("x"):
            devices += 1
            device = parse_instance(number, line)
            device["text"] = line
            if device["model"] in MERGED_MODELS:
                key = merge_key(scope, device)
                if key not in groups:
                    groups[key] = []
                    output.append(groups[key])
                groups[key].append(device)
                continue
        output.append(line)
    if scope is not None:
        raise NetlistError(f".subckt {scope} has no .ends")
    if not groups:
        raise NetlistError("no MOS devices found")

    fingers = sum(len(group) for group in groups.values())
    lines = [f"{HEADER} from {source}: parallel MOS fingers merged with m"]
    for entry in output:
        lines.append(merged_line(entry) if isinstance(entry, list) else entry)
    summary = (devices, devices - fingers + len(groups), fingers, len(groups))
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(
        description="Merge exactly parallel MOS fingers of an extracted netlist into one instance with m.")
    parser.add_argument("input", nargs="?", default=DEFAULT_INPUT)
    parser.add_argument("output", nargs="?", default=DEFAULT_OUTPUT)
    arguments = parser.parse_args()

    try:
        with open(arguments.input, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_extracted: cannot read {arguments.input}: {error}")
    try:
        merged, (before, after, fingers, groups) = merge(text, arguments.input)
    except NetlistError as error:
        sys.exit(f"merge_extracted: {arguments.input}: {error}")

    # Write beside the target and rename, so a failed run leaves no partial netlist.
    partial = arguments.output + ".partial"
    try:
        with open(partial, "w", encoding="utf-8") as handle:
            handle.write(merged)
        os.replace(partial, arguments.output)
    except OSError as error:
        sys.exit(f"merge_extracted: cannot write {arguments.output}: {error}")
    print(f"wrote {arguments.output}: {before} instances, {after} after merging "
          f"{fingers} MOS fingers into {groups}")


if __name__ == "__main__":
    main()
