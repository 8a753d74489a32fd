#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import OrderedDict

DEFAULT_INPUT = "build/extracted/magic/comp_bank.spice"
DEFAULT_OUTPUT = "build/extracted/comp_bank_merged.spice"

# A group of long-channel fingers (the trim units and replicas) becomes one device of their total
# width with ng fingers, so that the kit's per-instance width error is scaled by the group's width
# as in the schematic; under m every unit of a trim group would share one 4 nm error. Shorter
# fingers stay one finger under m: as one multi-finger device they made the bank 2 ns faster at
# ss_cold than Magic's own netlist (not traced), under m they agree within 0.03 ns.
LONG_CHANNEL = 1e-6
MERGED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION_PARAMETERS = ("as", "ad", "ps", "pd")

# Fingers drawn with drain and source swapped are the same device: the kit's PSP core is symmetric
# and its junctions are too (swjunasym = 0). A finger that matches no group as drawn joins a group
# drawn the other way round, its junction areas and perimeters swapped with it. Fingers of the
# unit arrays alternate their orientation, and each orientation had become an instance of its own.
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

def swapped(device):
    """The same finger with drain and source exchanged."""
    drain, gate, source, bulk = device["nets"]
    parameters = [(SWAPPED.get(name, name), value) for name, value in device["parameters"]]
    nets = [source, gate, drain, bulk]
    return {**device, "nets": nets, "parameters": parameters,
            "text": " ".join([device["name"], *nets, device["model"]] + [f"{name}={value}" for name, value in parameters])}


# A device whose four terminals are one net (the shorted dummies) carries no current and no
# charge that any other net sees, so it is left out of the simulated netlist and counted.
MOS_TERMINALS = 4
HEADER = "* Written by scripts/merge_extracted.py"

# Coupling capacitors under this value between two signal nets go to vss at both ends, unless
# they touch a net of KEPT_NETS. As couplings they tied most nets of a slice to each other, which
# made the chain at tt cost 1.4 times the schematic on the drawing with bit buffers (1.17 times
# with all of them moved).
COUPLING_FLOOR = 0.2e-15
SUPPLIES = ("vdd", "vss")
GROUND = "vss"

# Couplings that touch these nets stay couplings at any size. The comparator output slews on a
# few uA, so a small kick from a switching net moves its decision, and a coupling to a net moving
# the other way counts twice. The same holds for what loads out (vc, the replica, the trim drains
# and any node between the switches and out) and for the trigger's input stack. A net is named by
# its instance path (xc0_rep in Magic's netlist, xbank/xc0/rep deeper down) and its own name.
# A new node of the comparator must take one of these names to be kept.
INSTANCE_PATH = r"(?:x[a-z0-9]*[_/.])*"
KEPT_NETS = re.compile(
    INSTANCE_PATH + r"(?:"
    r"c\d+|vc"                                                               # bank: c_i and vc
    r"|xc\d+[_/.](?:out|vc|rep|tn\w*|tp\w*|sum_[np]|casc\w*|clamp\w*)"      # comparator
    r"|xh\d+[_/.](?:in|trip|stack_[np]|static_top|static_mid)"                # trigger input stack
    r")", re.IGNORECASE)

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
    for name in ("w", "l", "m", "ng") + JUNCTION_PARAMETERS:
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
    """One multi-finger device for long fingers, whose widths, finger counts and junctions add up;
    one finger under m otherwise."""
    if len(group) == 1:
        return group[0]["text"]
    first = group[0]
    units = [device["values"].get("m", 1.0) for device in group]
    if first["values"].get("as", 0.0) <= 1e-50 or first["values"]["l"] < LONG_CHANNEL:
        return multiplied_line(group, units)
    replaced = {"w": format_value(sum(unit * device["values"]["w"] for unit, device in zip(units, group))),
                "ng": format_value(sum(unit * device["values"].get("ng", 1.0) for unit, device in zip(units, group)))}
    for name in JUNCTION_PARAMETERS:
        if name in first["values"]:
            replaced[name] = format_value(sum(unit * device["values"][name] for unit, device in zip(units, group)))
    parameters = [(name, replaced.pop(name, value)) for name, value in first["parameters"] if name != "m"]
    parameters += list(replaced.items())
    fields = [first["name"], *first["nets"], first["model"]]
    fields += [f"{name}={value}" for name, value in parameters]
    return " ".join(fields)


def multiplied_line(group, units):
    """One finger under m, with the per-finger mean of the junctions. Fingers whose junctions the
    kit's subcircuit computes (as = 0) also stay so, because that computation depends on the
    finger count."""
    first = group[0]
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


# CAPACITORS
def parse_capacitor(number, line):
    tokens = line.split()
    if len(tokens) != 4:
        raise NetlistError(f"line {number}: capacitor '{tokens[0]}' is not NAME NET NET VALUE")
    value = spice_value(tokens[3], f"line {number}")
    if value < 0:
        raise NetlistError(f"line {number}: capacitor '{tokens[0]}' is negative")
    return tokens[0], tokens[1], tokens[2], value


def is_kept(net):
    return KEPT_NETS.fullmatch(net) is not None


def ground_small_couplings(entries, floor):
    """entries: netlist lines and capacitor tuples in order. Returns the lines with every coupling
    under floor moved to vss, added to each net's own capacitor to vss where there is one, the
    capacitance added at each net, and the small couplings moved and kept."""
    grounded = {}
    moved, small_kept = [], []
    kept = []
    for entry in entries:
        if isinstance(entry, tuple):
            name, first, second, value = entry
            signal = first.lower() not in SUPPLIES and second.lower() not in SUPPLIES
            if signal and first != second and value < floor:
                if is_kept(first) or is_kept(second):
                    small_kept.append(entry)
                else:
                    moved.append(entry)
                    for net in (first, second):
                        grounded[net] = grounded.get(net, 0.0) + value
                    continue
        kept.append(entry)

    lines = []
    for entry in kept:
        if isinstance(entry, tuple):
            name, first, second, value = entry
            if GROUND in (first.lower(), second.lower()):
                net = second if first.lower() == GROUND else first
                value += grounded.pop(net, 0.0)
            entry = f"{name} {first} {second} {value:.6g}"
        lines.append(entry)
    return lines, grounded, moved, small_kept


# MERGING
def merge(text, source, floor=COUPLING_FLOOR):
    output = []
    groups = OrderedDict()
    scope = None
    devices = shorted = 0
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
        if word.startswith("c") and scope is not None:
            output.append(parse_capacitor(number, line))
            continue
        if word.startswith("x"):
            devices += 1
            device = parse_instance(number, line)
            device["text"] = line
            if device["model"] in MERGED_MODELS and len(set(device["nets"])) == 1:
                shorted += 1
                continue
            if device["model"] in MERGED_MODELS:
                key = merge_key(scope, device)
                if key not in groups:
                    # a group drawn the other way round takes the finger in its orientation
                    other = swapped(device)
                    other_key = merge_key(scope, other)
                    if other_key in groups:
                        device, key = other, other_key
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

    fingers = sum(len(group) for group in groups.values()) + shorted
    couplings = sum(1 for entry in output if isinstance(entry, tuple))
    output = [merged_line(entry) if isinstance(entry, list) else entry for entry in output]
    output, grounded, moved, small_kept = ground_small_couplings(output, floor)

    # A net with no capacitor of its own to vss gets one after the last line of the cell.
    end = max(i for i, line in enumerate(output) if line.split()[:1] and line.split()[0].lower() == ".ends")
    output[end:end] = [f"Cfloor{i} {net} {GROUND} {value:.6g}" for i, (net, value) in enumerate(sorted(grounded.items()))]
    lines = [f"{HEADER} from {source}: parallel MOS fingers merged in either orientation, "
             f"{shorted} MOS with every terminal on one net left out, couplings under "
             f"{floor * 1e15:g} fF moved to {GROUND} except on the comparator output, vc, rep, "
             f"the trim drains and the trigger's input stack"] + output
    capacitors = sum(1 for line in output if line[:1] in "cC")
    summary = (devices, devices - fingers + len(groups), fingers, len(groups), shorted, couplings, capacitors)
    return "\n".join(lines) + "\n", summary, moved, small_kept


# REPORT
def coupling_report(moved, small_kept, floor):
    """Lines of the log: the capacitance moved to vss at each net, and the small couplings kept."""
    at_net = {}
    for _, first, second, value in moved:
        for net in (first, second):
            count, total = at_net.get(net, (0, 0.0))
            at_net[net] = (count + 1, total + value)
    lines = [f"couplings under {floor * 1e15:g} fF moved to {GROUND}, at each net:",
             f"  {'net':<28} {'couplings':>9} {'fF':>9}"]
    for net in sorted(at_net):
        count, total = at_net[net]
        lines.append(f"  {net:<28} {count:>9} {total * 1e15:>9.4f}")
    total = sum(value for *_, value in moved)
    lines.append(f"  {'total':<28} {len(moved):>9} {total * 1e15:>9.4f}  "
                 f"(each to {GROUND} at both ends, so {2 * total * 1e15:.4f} fF over the nets)")
    kept_total = sum(value for *_, value in small_kept)
    nets = {net for _, first, second, _ in small_kept for net in (first, second) if is_kept(net)}
    lines.append(f"couplings under {floor * 1e15:g} fF kept, on {len(nets)} listed nets: "
                 f"{len(small_kept)} of {kept_total * 1e15:.4f} fF")
    return lines


def main():
    parser = argparse.ArgumentParser(
        description="Merge exactly parallel MOS fingers of an extracted netlist into one instance with m, "
                    "and move small couplings to vss except those on the comparator output and the nets near it.")
    parser.add_argument("input", nargs="?", default=DEFAULT_INPUT)
    parser.add_argument("output", nargs="?", default=DEFAULT_OUTPUT)
    arguments = parser.parse_args()

    try:
        with open(arguments.input, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_extracted: cannot read {arguments.input}: {error}")
    try:
        merged, (before, after, fingers, groups, shorted, couplings, capacitors), moved, small_kept = \
            merge(text, arguments.input)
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
          f"{fingers} MOS fingers into {groups} and leaving out {shorted} shorted MOS, "
          f"{couplings} capacitors reduced to {capacitors}")
    print("\n".join(coupling_report(moved, small_kept, COUPLING_FLOOR)))


if __name__ == "__main__":
    main()
