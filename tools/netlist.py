"""Devices and wiring of the cells, read from their SPICE netlists."""
import re
from dataclasses import dataclass

CAPACITORS = ("cs1", "ci1", "cs2", "ci2", "cf0", "cf1", "cf2")
UNIT = re.compile(r"^x(cs1|ci1|cs2|ci2|cf0|cf1|cf2)([pn])\d*\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.IGNORECASE)
RESONATOR = re.compile(r"^(xcg\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
SWITCH = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\b", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b")

# cap_cmim at the kit's typical values: area and perimeter capacitance per um2 and per um
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18

# The resonator's plates and the clocks of their switches, as for Cs2: x2 sampled in p1 on the
# delayed clock, the plate returned to vcm in p2, and the other plate dumped into OTA1's input in p2.
SAMPLE_CLOCKS = {"ck1d", "ck1db"}
RETURN_CLOCKS = {"ck2d", "ck2db"}
DUMP_CLOCKS = {"ck2"}
GROUND_CLOCKS = {"ck1"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Resonator:
    units: tuple     # (w, l) in um of each cap_cmim on one side
    sign: int        # +1 when x2p is dumped into OTA1's n side (x1 falls with x2), -1 when on the same side


def subckt_lines(netlist, cell):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    with open(netlist) as handle:
        text = handle.read()
    pattern = rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends"
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{netlist}: no {cell} subcircuit")
    lines = []
    for raw in match.group(0).splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def swnet_lines(netlist):
    return subckt_lines(netlist, "swnet")


def unit_size(netlist, line, text):
    sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(text))
    if set(sizes) != {"w", "l"}:
        raise NetlistError(f"{netlist}: unread capacitor size in '{line}'")
    return sizes["w"], sizes["l"]


def capacitor_units(netlist):
    """Each capacitor of the switch network as its list of cap_cmim units (w, l in um), per side."""
    units = {(name, side): [] for name in CAPACITORS for side in "pn"}
    for line in swnet_lines(netlist):
        found = UNIT.match(line)
        if found:
            units[(found.group(1).lower(), found.group(2).lower())].append(unit_size(netlist, line, found.group(3)))
    missing = [f"{name}{side}" for (name, side), found in units.items() if not found]
    if missing:
        raise NetlistError(f"{netlist}: no units for {', '.join(missing)}")
    for name in CAPACITORS:
        if sorted(units[(name, "p")]) != sorted(units[(name, "n")]):
            raise NetlistError(f"{netlist}: {name} differs between the sides")
    return {name: units[(name, "p")] for name in CAPACITORS}


# RESONATOR

def switches(lines):
    """Each MOS switch as (instance, one end, gate, other end)."""
    found = []
    for line in lines:
        match = SWITCH.match(line)
        if match:
            name, drain, gate, source = (field.lower() for field in match.groups())
            found.append((name, drain, gate, source))
    return found


def plate_switches(plate, devices):
    """(far net, gate) of every switch with one end on plate."""
    touching = []
    for _, drain, gate, source in devices:
        if drain == plate and source != plate:
            touching.append((source, gate))
        elif source == plate and drain != plate:
            touching.append((drain, gate))
    return touching


def plate_role(netlist, name, plate, devices):
    """('sample', x2 side) or ('dump', v1 side) for one plate of a resonator unit."""
    touching = plate_switches(plate, devices)
    nets = {net for net, _ in touching}
    gates = lambda net: {gate for far, gate in touching if far == net}  # noqa: E731
    x2 = nets & {"x2p", "x2n"}
    v1 = nets & {"v1p", "v1n"}
    if x2 and not v1 and len(x2) == 1 and nets == x2 | {"vcm"}:
        (side,) = x2
        if gates(side) <= SAMPLE_CLOCKS and gates("vcm") <= RETURN_CLOCKS and gates(side) and gates("vcm"):
            return "sample", side[-1]
    if v1 and not x2 and len(v1) == 1 and nets == v1 | {"vcmi"}:
        (side,) = v1
        if gates(side) == DUMP_CLOCKS and gates("vcmi") == GROUND_CLOCKS:
            return "dump", side[-1]
    raise NetlistError(f"{netlist}: {name}'s plate {plate} is wired to {sorted(touching)}, "
                       "not as a resonator plate (x2 in p1 and vcm in p2, or vcmi in p1 and OTA1's input in p2)")


def resonator(netlist):
    """Cg's units and the sign of its feedback, from the switches on its plates."""
    lines = swnet_lines(netlist)
    devices = switches(lines)
    sides = {}
    for line in lines:
        found = RESONATOR.match(line)
        if not found:
            continue
        name, plus, minus = (field.lower() for field in found.groups()[:3])
        roles = dict(plate_role(netlist, name, plate, devices) for plate in (plus, minus))
        if set(roles) != {"sample", "dump"}:
            raise NetlistError(f"{netlist}: {name} needs one sampling and one dumping plate")
        sides.setdefault((roles["sample"], roles["dump"]), []).append(unit_size(netlist, line, found.group(4)))
    if not sides:
        raise NetlistError(f"{netlist}: no resonator capacitor (xcg...)")
    if set(sides) == {("p", "n"), ("n", "p")}:
        sign = 1
    elif set(sides) == {("p", "p"), ("n", "n")}:
        sign = -1
    else:
        raise NetlistError(f"{netlist}: resonator units sample x2 and dump into OTA1 as {sorted(sides)}, "
                           "which is neither both crossed nor both on their own side")
    first, second = (sorted(units) for units in sides.values())
    if first != second:
        raise NetlistError(f"{netlist}: the resonator differs between the sides")
    return Resonator(units=tuple(first), sign=sign)


def cmim_typical(width, length):
    """A cap_cmim unit at the kit's typical values, F, for w and l in um."""
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def resonator_gain(netlist, capacitance=cmim_typical):
    """g of x1[n+1] = x1[n] + k1*(u - v) - g*x2[n], with capacitance(w, l) giving each unit."""
    found = resonator(netlist)
    ci1 = sum(capacitance(*size) for size in capacitor_units(netlist)["ci1"])
    return found.sign * sum(capacitance(*size) for size in found.units) / ci1


# SIZES FOR BENCHES
# A bench that rebuilds part of the switch network around one amplifier writes {{xname}} where a switch of
# the network goes, and {{cs1}} (or another capacitor) on a line that stands for that capacitor. The switch
# takes its sizes from the netlist, and the capacitor line is repeated once for each of its units, so the
# bench loads the amplifier exactly as the netlist does.

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def switch_sizes(netlist):
    """Each MOS device of the switch network as its size text, such as 'w=13u l=0.13u'."""
    transistors, _ = cell_devices(netlist, "swnet")
    return {name: f"w={device.width:g}u l={device.length:g}u" + (f" ng={device.fingers}" if device.fingers > 1 else "")
            for name, device in transistors.items()}


def sized_lines(lines, netlist):
    """Bench lines with the switch network's sizes put in for each {{placeholder}}."""
    switches_found, units = None, None
    for line in lines:
        names = PLACEHOLDER.findall(line)
        if not names:
            yield line
            continue
        if units is None:
            switches_found = switch_sizes(netlist)
            units = capacitor_units(netlist)
            units["cg"] = list(resonator(netlist).units)
        if len(names) != 1:
            raise NetlistError(f"more than one size asked for in '{line}'")
        (name,) = names
        name = name.lower()
        if name in switches_found:
            yield PLACEHOLDER.sub(switches_found[name], line)
        elif name in units:
            instance, rest = line.split(None, 1)
            for index, (width, length) in enumerate(units[name]):
                yield f"{instance}_{index} " + PLACEHOLDER.sub(f"w={width:g}u l={length:g}u", rest)
        else:
            raise NetlistError(f"{netlist}: no switch or capacitor '{name}' in the switch network, "
                               f"asked for in '{line}'")


# CELL DEVICES

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "k": 1e9, "meg": 1e12, "g": 1e15, "": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)")


@dataclass(frozen=True)
class Transistor:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float     # um, all fingers
    length: float    # um
    fingers: int


@dataclass(frozen=True)
class Capacitor:
    top: str
    bottom: str
    width: float     # um
    length: float    # um


def microns(netlist, line, text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{netlist}: unread size {text!r} in '{line}'")
    size = round(float(match.group(1)) * SCALE[match.group(2)], 6)
    if size <= 0:
        raise NetlistError(f"{netlist}: size {text!r} is not positive in '{line}'")
    return size


def parameters(netlist, line, fields, required, optional=()):
    found = {}
    for field in fields:
        key, _, text = field.partition("=")
        key = key.lower()
        if key not in required + optional or key in found or not text:
            raise NetlistError(f"{netlist}: unread parameter {field!r} in '{line}'")
        found[key] = text
    missing = [key for key in required if key not in found]
    if missing:
        raise NetlistError(f"{netlist}: no {', '.join(missing)} in '{line}'")
    return found


def cell_devices(netlist, cell):
    """The cell's sg13_lv MOS and cap_cmim instances by name, each as a Transistor or Capacitor.

    Any other line inside the subcircuit raises, so that nothing of the cell goes unread.
    """
    transistors, capacitors = {}, {}
    for line in subckt_lines(netlist, cell)[1:-1]:
        fields = re.sub(r"\s*=\s*", "=", line).split()
        start = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
        if not fields[0].lower().startswith("x") or start < 2:
            raise NetlistError(f"{netlist}: unread line '{line}'")
        name, model = fields[0].lower(), fields[start - 1].lower()
        nodes = [node.lower() for node in fields[1:start - 1]]
        if name in transistors or name in capacitors:
            raise NetlistError(f"{netlist}: {name} appears twice in {cell}")
        if model in MOS_MODELS and len(nodes) == 4:
            sizes = parameters(netlist, line, fields[start:], ("w", "l"), ("ng",))
            fingers = sizes.get("ng", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise NetlistError(f"{netlist}: ng={fingers} is not a finger count in '{line}'")
            width, length = (microns(netlist, line, sizes[key]) for key in ("w", "l"))
            transistors[name] = Transistor(model, *nodes, width, length, int(fingers))
        elif model == "cap_cmim" and len(nodes) == 2:
            sizes = parameters(netlist, line, fields[start:], ("w", "l"))
            width, length = (microns(netlist, line, sizes[key]) for key in ("w", "l"))
            capacitors[name] = Capacitor(*nodes, width, length)
        else:
            raise NetlistError(f"{netlist}: unread line '{line}', not an sg13_lv MOS with four nodes "
                               "or a cap_cmim with two")
    if not transistors and not capacitors:
        raise NetlistError(f"{netlist}: no devices in {cell}")
    return transistors, capacitors


# LAYOUT UNITS

def unmatched(found, entries, table):
    """Messages for instances missing from a layout's table and for entries that name no instance."""
    problems = [f"{name} has no entry in {table}" for name in sorted(set(found) - set(entries))]
    problems += [f"{name} in {table} is not in the netlist" for name in sorted(set(entries) - set(found))]
    return problems


def unit_counts(transistors, fingers_per_unit, table):
    """Units of each transistor in a layout that builds it from PCells of equal finger count."""
    problems = unmatched(transistors, fingers_per_unit, table)
    for name in sorted(transistors.keys() & fingers_per_unit.keys()):
        fingers, per_unit = transistors[name].fingers, fingers_per_unit[name]
        if per_unit < 1 or fingers % per_unit:
            problems.append(f"{name} has {fingers} fingers, not a whole number of {per_unit}-finger units")
    if problems:
        raise NetlistError("\n".join(problems))
    return {name: device.fingers // fingers_per_unit[name] for name, device in transistors.items()}
