"""Where the power-down current flows: each device's share of the vdda current, from a transient.

Reads one run folder of the powerdown bench that signoff left (run.sp, cells.spice and the sequencer's
compiled RTL), gives every transistor with a terminal on a cell's supply port a supply node of its own,
fed through a 0 V source, and runs the same transient again in a copy of the folder. Each source's
current, averaged over the last microsecond in power-down as the bench averages idda, is that device's
share. Prints a Markdown table by group, then the largest devices.

    python3 tools/leakage.py RUN_FOLDER OUT_FOLDER
"""

import os
import re
import shutil
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import blocks  # noqa: E402

# Device groups by cell and instance name, in the words of the cells' own section headers.
GROUPS = [
    ("swnet", r"xhdr|xftr", "switch network's held rails"),
    ("swnet", r"xpdb", "switch network's power-down inverter"),
    ("comp", r"xhdr", "comparator header"),
    ("swnet", r"xbuf_p(1|1d|2|2d)[abc]", "clock buffers"),
    ("swnet", r"xbuf_pc", "comparator clock buffer"),
    ("swnet", r"xbuf_rst", "reset buffer"),
    ("swnet", r"xch", "chop clock and phases"),
    ("swnet", r"xbuf_out", "output buffer"),
    ("swnet", r"xdac", "DAC gating"),
    ("swnet", r"x", "switches (PMOS wells)"),
    ("comp", r"xtail|xinp|xinn|xlat|xrst", "comparator core"),
    ("comp", r"xbuf", "comparator output buffers"),
    ("comp", r"xnor", "comparator SR latch"),
    ("bias", r"xpd", "bias power-down inverter"),
    ("bias", r"x", "bias"),
    ("ota1", r"x", "OTA1 (extracted)"),
    ("ota2", r"x", "OTA2"),
]

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
START = 8e-6
STOP = 9e-6


class LeakageError(Exception):
    pass


def group_of(cell, name):
    for group_cell, pattern, group in GROUPS:
        if cell == group_cell and re.match(pattern, name, re.IGNORECASE):
            return group
    return f"{cell} (other)"


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_supplies(text):
    """The netlist with a 0 V source in front of each transistor's supply terminals, and the sources."""
    out = []
    probes = []
    cell = None
    supply = None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
            supply = words[2]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and words and words[0][0] in "xX" and len(words) > 5 and MOS.match(words[5]):
            if supply in words[1:5]:
                name = words[0]
                node = f"{supply}__{name}"
                words[1:5] = [node if word == supply else word for word in words[1:5]]
                out.append(f"vleak_{name} {supply} {node} 0")
                line = " ".join(words)
                probes.append((cell, name, words[1], words[2]))
        out.append(line)
    return "\n".join(out) + "\n", probes


def instance_of(cell, text):
    """The top deck's path to each cell: xdut.xota1 and so on, from the demwake subcircuit."""
    paths = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "demwake":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            paths[words[-1].lower()] = "xdut." + words[0].lower()
    if cell not in paths:
        raise LeakageError(f"no instance of {cell} in the demwake subcircuit")
    return paths[cell]


def probe_deck(deck, probes):
    """The bench's deck with saves and averages of every probe in place of its own control lines."""
    vectors = []
    for index, (cell, name, _, _) in enumerate(probes):
        vectors.append(f"i(v.{instance_of(cell, deck)}.vleak_{name.lower()})")
    control = ["set num_threads=1", "save i(vdda) " + " ".join(vectors), "tran 0.5n 9u 0 2n",
               f"meas tran idda avg i(vdda) from={START} to={STOP}"]
    for index, vector in enumerate(vectors):
        control.append(f"meas tran leak{index} avg {vector} from={START} to={STOP}")
    start = deck.index(".control")
    stop = deck.index(".endc")
    return deck[:start] + ".control\n" + "\n".join(control) + "\n" + deck[stop:]


def run(folder, out):
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise LeakageError(f"{folder}: no {name}")
    if os.path.exists(out):
        shutil.rmtree(out)
    shutil.copytree(folder, out)
    with open(os.path.join(out, "cells.spice")) as handle:
        cells, probes = split_supplies(handle.read())
    if not probes:
        raise LeakageError("no transistor reaches a supply port")
    with open(os.path.join(out, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(out, "run.sp")) as handle:
        deck = probe_deck(handle.read(), probes)
    with open(os.path.join(out, "leak.sp"), "w") as handle:
        handle.write(deck)
    try:
        text = blocks.run_ngspice(out, os.path.join(out, "leak.sp"), "leak.log")
    except blocks.BlockError as error:
        raise LeakageError(str(error))
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(idda|leak\d+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "idda" not in values:
        raise LeakageError(f"no idda in {out}/leak.log")
    rows = []
    for index, (cell, name, drain, gate) in enumerate(probes):
        key = f"leak{index}"
        if key not in values:
            raise LeakageError(f"no figure for {name} in {cell}, see {out}/leak.log")
        rows.append((values[key], cell, name, drain, gate))
    return -values["idda"], rows


def table(total, rows, top=15):
    groups = {}
    for current, cell, name, _, _ in rows:
        group = group_of(cell, name)
        count, sum_current = groups.get(group, (0, 0.0))
        groups[group] = (count + 1, sum_current + current)
    lines = ["| group | devices | current (nA) | share |", "|---|---:|---:|---:|"]
    for group, (count, current) in sorted(groups.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {group} | {count} | {current * 1e9:.1f} | {100 * current / total:.0f}% |")
    listed = sum(current for current, *_ in rows)
    lines.append(f"| sum of the devices | {len(rows)} | {listed * 1e9:.1f} | {100 * listed / total:.0f}% |")
    lines.append(f"| vdda, the bench's idda | | {total * 1e9:.1f} | 100% |")
    lines += ["", "| device | cell | drain | gate | current (nA) |", "|---|---|---|---|---:|"]
    for current, cell, name, drain, gate in sorted(rows, key=lambda row: -row[0])[:top]:
        lines.append(f"| {name} | {cell} | {drain} | {gate} | {current * 1e9:.2f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        total, rows = run(argv[1], argv[2])
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(table(total, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
