#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")
# Magic writes pre_layout=0 on every device. The kit's MOS wrappers declare it and never read it, so it is
# left out. With it kept, the stability deck's operating point at ss_cold failed where the same circuit
# without it converged: the parameter changes only how ngspice expands and orders the devices.
UNREAD = ("pre_layout",)


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unparsed field {field!r} in: {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": fields[5], "params": params}


def merge(lines):
    """Lines of a netlist with every group of parallel MOS fingers replaced by one device."""
    out = []
    groups = {}
    order = []
    for line in lines:
        device = parse_mos(line) if line[:1] in "xX" else None
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        terminals = {device["drain"], device["gate"], device["source"], device["bulk"]}
        if len(terminals) == 1:
            continue                                            # shorted dummy
        params = device["params"]
        drain, source = sorted((device["drain"], device["source"]))
        swapped = drain != device["drain"]
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + UNREAD + ("ng", "m")))
        key = (device["model"], device["gate"], device["bulk"], drain, source, fixed)
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUMMED}
            groups[key]["ng"] = 0
            order.append(key)
        group = groups[key]
        fingers = int(value(params.get("ng", "1")))
        multiplier = value(params.get("m", "1"))
        if multiplier != 1:
            raise MergeError(f"m={params['m']} is not merged: {line.strip()}")
        group["ng"] += fingers
        group["w"] += value(params["w"])
        for name, other in (("ad", "as"), ("pd", "ps")):
            mine, theirs = (other, name) if swapped else (name, other)
            group[name] += value(params.get(mine, "0"))
            group[other] += value(params.get(theirs, "0"))
    end = next((i for i, line in enumerate(out) if line.strip().lower().startswith(".ends")), None)
    if end is None:
        raise MergeError("no .ends")
    merged = []
    for number, key in enumerate(order):
        model, gate, bulk, drain, source, fixed = key
        group = groups[key]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        rest = "".join(f" {k}={v}" for k, v in fixed)
        merged.append(f"Xm{number} {drain} {gate} {source} {bulk} {model} {sizes} ng={group['ng']}{rest}")
    if not merged:
        raise MergeError("no MOS device found")
    return out[:end] + merged + out[end:]


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        result = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
