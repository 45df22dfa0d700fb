import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import demwake  # noqa: E402

USAGE = "usage: python3 tools/noise_split.py RUN_FOLDER OUT_FOLDER"

OTA1 = "xo1i"                  # OTA1's instance in the integrating phase of model/noise.sp
OUTPUT = "v(x1ip,x1in)"
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
RAW = "ota1_split.raw"
TOLERANCE = 0.01
FLOOR = 1e-40                  # V^2/Hz, keeps a silent group's log-log interpolation finite

# DEVICE GROUPS
# OTA1's devices by their names in cells/ota1.sp, the rest by the deck's own instances. An extracted
# OTA1 names its devices in Magic's way, so all of them land in OTA1's last row.
INSIDE = [
    ("input pair", r"xin[pn]"),
    ("NMOS mirrors", r"x[dm][pn]"),
    ("PMOS output sources", r"xsrc[pn]"),
    ("NMOS cascodes", r"xcasn[pn]"),
    ("PMOS cascodes", r"xcasp[pn]"),
    ("tail", r"xtail"),
    ("gate chopper switches", r"xch[ix][pn]"),
    ("NMOS chopper switches", r"xchmx?[pn]"),
    ("PMOS chopper switches", r"xchsx?[pn]"),
    ("CMFB", r"xc[cs][pn]|x[sr][ab][pn][np]|xref\w+|xpr[np]"),
]
INSIDE_REST = "OTA1, other devices"
OUTSIDE = [
    ("Cs1's switches in p2", r"xv1i[pn]|xhi1ip|xlo1in|xr1i[pn]"),
    ("OTA2's sampling and summer switches", r"xs2i[pn][np]|xf1i[pn][np]"),
    ("x1 reset switches", r"xx1i[pn][np]"),
    ("bias block", r"xbias"),
]
OUTSIDE_REST = "anything else"
OWN = "OTA1's own chopped input noise"


class SplitError(Exception):
    pass


def instance_path(device):
    """A device's instance path, without the type letter that ngspice puts in front of a flattened name."""
    parts = device.split(".")
    return parts[1:] if len(parts) > 1 else parts


def short_name(device):
    """The device as the netlists name it, without the kit's inner model instance."""
    path = instance_path(device)
    return ".".join(path[:-1]) if len(path) > 1 else path[0]


def group_of(device):
    path = instance_path(device)
    if path[0] == OTA1 and len(path) > 1:
        for group, pattern in INSIDE:
            if re.fullmatch(pattern, path[1]):
                return group
        return INSIDE_REST
    for group, pattern in OUTSIDE:
        if re.fullmatch(pattern, path[0]):
            return group
    return OUTSIDE_REST


def group_names():
    return [group for group, _ in INSIDE] + [INSIDE_REST] + [group for group, _ in OUTSIDE] + [OUTSIDE_REST]


# NGSPICE OUTPUT

def read_raw(path):
    """Names and columns of an ngspice ASCII raw file; names may repeat."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror}")
    fields = {}
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points", "Flags"):
            fields[key] = value.strip()
        elif key in ("Variables", "Values"):
            fields[key] = index
    if not {"No. Variables", "No. Points", "Variables", "Values"} <= fields.keys():
        raise SplitError(f"{path}: not an ngspice raw file")
    if fields.get("Flags", "real") != "real":
        raise SplitError(f"{path}: {fields['Flags']} values, real expected")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [lines[fields["Variables"] + 1 + index].split()[1] for index in range(count)]
        tokens = " ".join(lines[fields["Values"] + 1:]).split()
        if len(tokens) != points * (count + 1):
            raise ValueError
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except (ValueError, IndexError):
        raise SplitError(f"{path}: garbled or cut short")
    return names, values.T


def device_densities(names, columns):
    """ngspice's total and each device's output noise density, V^2/Hz, from the raw file's columns.

    ngspice writes a device's total and each of its generators under the device's name, so a name that
    extends another by an underscore is a generator and is left out.
    """
    if "frequency" not in names:
        raise SplitError("no frequency column")
    if TOTAL not in names:
        raise SplitError(f"no {TOTAL} column")
    devices = [name[len(PREFIX):] for name in names if name.startswith(PREFIX) and name != TOTAL]
    known = set(devices)
    densities = {}
    for name, column in zip(names, columns):
        if not name.startswith(PREFIX) or name == TOTAL:
            continue
        device = name[len(PREFIX):]
        cuts = [index for index, letter in enumerate(device) if letter == "_"]
        if any(device[:index] in known for index in cuts):
            continue
        if device in densities:
            raise SplitError(f"device {device} appears twice")
        densities[device] = column ** 2
    if not densities:
        raise SplitError("no per-device contributions; the noise analysis needs a summary count")
    frequency = columns[names.index("frequency")]
    total = columns[names.index(TOTAL)] ** 2
    return frequency, total, densities


def check_sum(frequency, total, densities):
    """The worst relative gap between the devices' sum and the total; fails past TOLERANCE."""
    ratio = sum(densities.values()) / total
    gap = np.abs(ratio - 1)
    worst = int(np.argmax(gap))
    if gap[worst] > TOLERANCE:
        raise SplitError(f"the devices add up to {100 * ratio[worst]:.1f}% of the total at "
                         f"{frequency[worst]:.3g} Hz, more than {100 * TOLERANCE:.0f}% off")
    return float(gap[worst])


# SPLIT RUN

def split_deck(text):
    """The model's noise deck with OTA1's integrating-phase analysis alone, summarised at every point."""
    lines = text.splitlines()
    try:
        start, stop = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise SplitError("the noise deck has no control block")
    analyses = [line for line in lines[start:stop] if line.split()[:2] == ["noise", OUTPUT]]
    if len(analyses) != 1:
        raise SplitError(f"the noise deck has no single noise analysis of {OUTPUT}")
    control = ["set num_threads=1", "set filetype=ascii", analyses[0] + " 1", "setplot previous",
               f"write {RAW}"]
    return "\n".join(lines[:start] + [".control", *control, ".endc", ".end"]) + "\n"


def includes(text):
    """The header and netlist that the deck includes, in that order."""
    found = re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) < 2:
        raise SplitError("the noise deck does not include a header and a netlist")
    return found[0], found[1]


def printed_figure(folder, name):
    """A figure that the model bench printed to its command log, or None."""
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            found = re.search(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    except OSError:
        return None
    return float(found.group(1)) if found else None


def run(folder, out):
    """Run the split deck in out and read what the model read; returns the inputs of split()."""
    for name in ("noise.sp", "ota1_noise.txt", "ota1_input_noise.txt"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise SplitError(f"{folder}: no {name}")
    with open(os.path.join(folder, "noise.sp")) as handle:
        text = handle.read()
    os.makedirs(out, exist_ok=True)
    deck = os.path.join(out, "split.sp")
    with open(deck, "w") as handle:
        handle.write(split_deck(text))
    try:
        blocks.run_ngspice(out, deck, "split.log")
        caps, _ = blocks.capacitances(out, *includes(text))
        fs = demwake.Loop().fs
        own = blocks.read_noise(os.path.join(folder, "ota1_input_noise.txt"), "inoise_spectrum", fs / 2)
        model = blocks.read_noise(os.path.join(folder, "ota1_noise.txt"), "onoise_spectrum", 0.9e9)
    except blocks.BlockError as error:
        raise SplitError(str(error))
    frequency, total, densities = device_densities(*read_raw(os.path.join(out, RAW)))
    if len(frequency) != len(model[0]) or np.max(np.abs(total - model[1]) / model[1]) > TOLERANCE:
        raise SplitError(f"the rerun's total differs from {folder}/ota1_noise.txt")
    return {
        "frequency": frequency, "total": total, "densities": densities,
        "own": (own[0], blocks.chopped_psd(own, fs, own[0])),
        "gain": 1 + caps["cs1"] / caps["ci1"], "fs": fs,
        "printed_uv": printed_figure(folder, "ota1_inband_uv"),
    }


# FOLDING

def images_power(own, frequency, density, gain, fs):
    """In-band power, uV^2, of the images that the fall of p2 folds from an output noise density."""
    sampled = (frequency, np.maximum(density, FLOOR) / gain ** 2)
    grid, folded = blocks.folded_psd(own, sampled, fs)
    return blocks.inband_uv(grid, folded - blocks.loglog(*own)(grid)) ** 2


def split(frequency, total, densities, own, gain, fs, printed_uv=None):
    """Power in uV^2 by group and by device, the own noise's, and the model's folding of the total."""
    grid, folded = blocks.folded_psd(own, (frequency, total / gain ** 2), fs)
    own_power = blocks.inband_uv(grid, blocks.loglog(*own)(grid)) ** 2
    members = {group: [] for group in group_names()}
    for device in densities:
        members[group_of(device)].append(device)
    groups = {}
    for group, devices in members.items():
        density = sum((densities[device] for device in devices), np.zeros_like(total))
        groups[group] = (len(devices), images_power(own, frequency, density, gain, fs))
    devices = {device: images_power(own, frequency, density, gain, fs) for device, density in densities.items()}
    return {
        "groups": groups, "devices": devices, "own": own_power,
        "model_uv": blocks.inband_uv(grid, folded), "printed_uv": printed_uv,
    }


# REPORT

def table(result, gap, top=12):
    groups, own = result["groups"], result["own"]
    images = sum(power for _, power in groups.values())
    whole = images + own
    lines = ["| group | devices | in band (uV rms) | of the images | of the whole |", "|---|---:|---:|---:|---:|"]
    for group, (count, power) in groups.items():
        if count:
            lines.append(f"| {group} | {count} | {np.sqrt(power):.2f} | {100 * power / images:.1f}% | "
                         f"{100 * power / whole:.1f}% |")
    count = sum(count for count, _ in groups.values())
    lines.append(f"| folded images, all devices | {count} | {np.sqrt(images):.2f} | 100% | "
                 f"{100 * images / whole:.1f}% |")
    lines.append(f"| {OWN} | | {np.sqrt(own):.2f} | | {100 * own / whole:.1f}% |")
    lines.append(f"| sum of the lines | | {np.sqrt(whole):.2f} | | 100% |")

    lines += ["", "| device | group | in band (uV rms) | of the images |", "|---|---|---:|---:|"]
    for device, power in sorted(result["devices"].items(), key=lambda item: -item[1])[:top]:
        lines.append(f"| {short_name(device)} | {group_of(device)} | {np.sqrt(power):.2f} | "
                     f"{100 * power / images:.1f}% |")

    model = result["model_uv"]
    lines += ["", f"The devices' densities add up to ngspice's total within {100 * gap:.3f}% at every frequency.",
              f"Sum of the lines {np.sqrt(whole):.3f} uV against {model:.3f} uV from the model's folding of "
              f"the total, {100 * (np.sqrt(whole) / model - 1):+.2f}%."]
    if result["printed_uv"] is not None:
        lines.append(f"The model bench printed ota1_inband_uv = {result['printed_uv']:.6g} uV, "
                     f"{100 * (np.sqrt(whole) / result['printed_uv'] - 1):+.2f}% from the sum.")
    return "\n".join(lines)


def check_folding(result):
    whole = np.sqrt(sum(power for _, power in result["groups"].values()) + result["own"])
    if abs(whole / result["model_uv"] - 1) > TOLERANCE:
        raise SplitError(f"the lines add up to {whole:.3f} uV, the model's folding gives {result['model_uv']:.3f} uV")


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        inputs = run(argv[1], argv[2])
        gap = check_sum(inputs["frequency"], inputs["total"], inputs["densities"])
        result = split(**inputs)
        check_folding(result)
    except SplitError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    print(table(result, gap))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
