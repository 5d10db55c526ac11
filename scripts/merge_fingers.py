#!/usr/bin/env python3
"""Merge a Magic extraction's transistor fingers into one multi-finger device each.

Magic writes every finger of a drawn transistor as its own instance. Fingers that share gate,
bulk, kit model, length and finger width, and join the same two nets as drain and source in
either orientation, are one device: they become one instance with ng set to the finger count,
w to the total width and the junction areas and perimeters summed, each taken on the side of the
merged device that its net lies on. A device whose drain and source are one net, such as a
self-shorted dummy, gets half of the summed area and perimeter on each side, because the kit's
subcircuit treats a zero side as unset and recomputes all four from w and ng. Every other line,
the wiring capacitors among them, is kept as it is.
"""

import argparse
import sys

TRANSISTOR_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    """A netlist that can't be merged."""


def spice_number(text):
    """A SPICE number with its scale suffix, such as 0.475p or 2.5u."""
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            try:
                return float(lower[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        raise MergeError(f"{text!r} is not a number") from None


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_transistor(number, line):
    """Nets, model and parameters of a kit transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in TRANSISTOR_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise MergeError(f"line {number}: {word!r} is not key=value")
        parameters[key.lower()] = value
    missing = [key for key in ("w", "l") + JUNCTION_KEYS if key not in parameters]
    if missing:
        raise MergeError(f"line {number}: transistor {words[0]} has no {', '.join(missing)}")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], "parameters": parameters}


def merge_key(device):
    """What fingers of one device share; drain and source in either order."""
    parameters = device["parameters"]
    others = tuple(sorted((key, value) for key, value in parameters.items()
                          if key not in ("w",) + JUNCTION_KEYS))
    return (device["gate"], device["bulk"], device["model"], frozenset((device["drain"], device["source"])),
            round(spice_number(parameters["w"]) * 1e12), others)


def merged_line(fingers):
    """One instance for the fingers, oriented as the first."""
    first = fingers[0]
    totals = dict.fromkeys(JUNCTION_KEYS, 0.0)
    width = 0.0
    for finger in fingers:
        parameters = {key: spice_number(finger["parameters"][key]) for key in ("w",) + JUNCTION_KEYS}
        width += parameters["w"]
        same = finger["drain"] == first["drain"]
        totals["ad"] += parameters["ad" if same else "as"]
        totals["as"] += parameters["as" if same else "ad"]
        totals["pd"] += parameters["pd" if same else "ps"]
        totals["ps"] += parameters["ps" if same else "pd"]

    # Split a self-shorted device's junctions evenly between its two sides
    if first["drain"] == first["source"]:
        for drain, source in (("ad", "as"), ("pd", "ps")):
            totals[drain] = totals[source] = (totals[drain] + totals[source]) / 2
    if "ng" in first["parameters"] or "m" in first["parameters"]:
        if len(fingers) > 1:
            raise MergeError(f"{first['name']} already carries ng or m and has parallel twins")
        return None
    others = [f"{key}={value}" for key, value in first["parameters"].items() if key not in ("w",) + JUNCTION_KEYS]
    junctions = " ".join(f"{key}={totals[key]:.6e}" for key in JUNCTION_KEYS)
    return (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} {first['model']} "
            f"w={width:.6e} ng={len(fingers)} {junctions} " + " ".join(others)).rstrip()


def merge_text(text):
    """The merged netlist, and the counts of transistor fingers and of devices after merging."""
    output, body, groups = [], [], {}
    inside = False
    before = after = 0
    for number, line in logical_lines(text):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            if inside:
                raise MergeError(f"line {number}: .subckt inside a subcircuit")
            inside = True
            output.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise MergeError(f"line {number}: .ends with no .subckt")
            # Each device stands where its first finger stood
            for entry in body:
                if isinstance(entry, str):
                    output.append(entry)
                else:
                    output.append(merged_line(groups[entry]) or groups[entry][0]["line"])
                    after += 1
            body, groups, inside = [], {}, False
            output.append(line)
            continue
        device = parse_transistor(number, line) if inside else None
        if device is None:
            (body if inside else output).append(line)
            continue
        before += 1
        device["line"] = line
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            body.append(key)
        groups[key].append(device)
    if inside:
        raise MergeError("the netlist ends inside a subcircuit")
    if before == 0:
        raise MergeError("the netlist holds no kit transistor inside a subcircuit")
    return "\n".join(output) + "\n", before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("--out", required=True, help="merged netlist to write")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
        merged, before, after = merge_text(text)
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    except MergeError as error:
        sys.exit(f"merge_fingers: {arguments.netlist}: {error}")
    header = (f"* written by scripts/merge_fingers.py from {arguments.netlist}: "
              f"{before} transistor fingers in {after} devices\n")
    with open(arguments.out, "w") as handle:
        handle.write(header + merged)
    print(f"merge_fingers: {arguments.netlist}: {before} transistor fingers in {after} devices")


if __name__ == "__main__":
    main()
