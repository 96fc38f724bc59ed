"""Noise contributions of the extracted LNA, referred to the antenna.

The noise bench's circuit runs on the extracted netlist at the two spot frequencies with every
generator written. Each extracted device is mapped back to its schematic instance by its model,
its terminal nets and its size, and each wire resistor to its net. The contributions are then
grouped as the design is drawn, and the groups must add up to the bench's own output noise.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crasize import devices, measure, spice
from crasize.lna import compare, model

TOLERANCE = 0.01
OUTPUT = "breakdown.txt"

# Schematic instances by group, with a segmented resistor under its unsegmented name
GROUPS = {
    "boost pair": ("xmb1", "xmb2"),
    "input pair": ("xm1", "xm2"),
    "Rz": ("xrz",),
    "second stage X side": ("xm5", "xm7", "xm8"),
    "second stage Y side": ("xm6",),
    "boost-gate bias resistors": ("xpa", "xpb"),
    "vcm": ("xpv",),
    "bias mirrors": ("xmn0", "xmn1", "xmp0", "xmpv", "xrv", "xmpb", "xmbr", "xrt", "xqv", "xsv", "xqb", "xsb"),
    "tails": ("xmpt", "xmta", "xmtb"),
    "Mf": ("xmf",),
    "Rc": ("xrc",),
    "switches and timer": ("xmpp", "xi1n", "xi1p", "xi2n", "xi2p", "xsvn", "xsvp", "xsan", "xsap", "xsbn", "xsbp"),
    "capacitors": ("xcb1", "xcb2", "xcx", "xcy", "xcv", "xcc", "xcf", "xcp", "xcpor"),
}
DUMMIES = "dummy fingers"
WIRING = "wiring"

SIZES = ("w", "l")
GENERATOR = re.compile(r"onoise[._][a-z]\.xdut\.(?P<element>[^.]+)")


class NoiseError(ValueError):
    pass


# Netlists

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    sizes: dict

    @property
    def nets(self):
        return tuple(node.split("__")[0] for node in self.nodes)


def read_cell(path, cell="lna"):
    """The elements of one subcircuit of a netlist, by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text().lower()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    elements, inside, closed = {}, False, False
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            inside = fields[1] == cell
        elif fields[0] == ".ends" and inside:
            inside, closed = False, True
        elif inside:
            if fields[0] in elements:
                raise NoiseError(f"{path}: {fields[0]} is named twice in {cell}")
            elements[fields[0]] = _element(fields, path)
    if not closed:
        raise NoiseError(f"{path}: no complete subcircuit {cell}")
    return elements


def _element(fields, path):
    name, kind = fields[0], fields[0][0]
    words = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if kind in "xm" and len(words) >= 2:
        nodes, model_name = words[:-1], words[-1]
    elif kind in "rc" and len(words) >= 3:
        nodes, model_name = words[:2], ""
    elif kind in "xmrc":
        raise NoiseError(f"{path}: {name}: too few nodes")
    else:
        raise NoiseError(f"{path}: {name}: no rule maps a {kind} element")
    try:
        sizes = {key: float(parameters[key]) for key in SIZES if key in parameters}
        if "w" in sizes:
            sizes["w"] /= float(parameters.get("nf", 1))
    except ValueError:
        raise NoiseError(f"{path}: {name}: a size is not a number") from None
    return Element(name, tuple(nodes), model_name, sizes)


def instance_of(name):
    return re.sub(r"_[0-9]+$", "", name)


def _orders(count):
    # Drain and source of a transistor, and the two ends of a resistor or capacitor, may trade places.
    straight = tuple(range(count))
    if count == 4:
        return straight, (2, 1, 0, 3)
    if count in (2, 3):
        return straight, (1, 0, *straight[2:])
    return (straight,)


def _alike(device, instance):
    return device.model == instance.model and all(
        math.isclose(device.sizes[key], instance.sizes[key], rel_tol=1e-6)
        for key in set(device.sizes) & set(instance.sizes))


def _fits(device, instance, layout_nets, schematic_nets):
    if not _alike(device, instance) or len(device.nodes) != len(instance.nodes):
        return False
    # A net that the layout leaves unnamed stands for any schematic net that the layout doesn't name.
    nets = device.nets
    for order in _orders(len(nets)):
        wanted = [instance.nets[index] for index in order]
        if all(net == other or (net not in schematic_nets and other not in layout_nets)
               for net, other in zip(nets, wanted)):
            return True
    return False


def assign(extracted, schematic, path="netlist"):
    """The group of each extracted element, and the net of each wire resistor.

    A transistor whose drain, gate and source share one net is a dummy finger, and it must have
    the model and size of a schematic instance on that net. A net that the schematic doesn't name
    is labelled with the instances on it.
    """
    layout_nets = {net for element in extracted.values() for net in element.nets}
    schematic_nets = {net for instance in schematic.values() for net in instance.nets}
    group_of = {instance: group for group, instances in GROUPS.items() for instance in instances}
    groups, wires, placed = {}, {}, {}
    for name, device in extracted.items():
        nets = device.nets
        if name.startswith("c") or (name.startswith("r") and nets[0] == nets[1]):
            groups[name] = WIRING
            if name.startswith("r"):
                wires[name] = nets[0]
            continue
        if len(nets) == 4 and nets[0] == nets[1] == nets[2]:
            if not any(_alike(device, instance) and nets[0] in instance.nets for instance in schematic.values()):
                raise NoiseError(f"{path}: dummy {name} ({device.model} on {nets[0]}) has the size of no "
                                 f"schematic instance on that net")
            groups[name] = DUMMIES
            continue
        matched = {instance_of(instance.name) for instance in schematic.values()
                   if _fits(device, instance, layout_nets, schematic_nets)}
        where = f"{path}: {name} ({device.model or name[0]} on {' '.join(nets)})"
        if not matched:
            raise NoiseError(f"{where} maps to no schematic instance")
        if len(matched) > 1:
            raise NoiseError(f"{where} maps to {len(matched)} schematic instances, {', '.join(sorted(matched))}")
        placed[name] = matched.pop()
        if placed[name] not in group_of:
            raise NoiseError(f"{where} maps to {placed[name]}, which is in no group")
        groups[name] = group_of[placed[name]]

    inner = {}
    for name, instance in placed.items():
        for net in set(extracted[name].nets) - schematic_nets:
            inner.setdefault(net, set()).add(instance)
    labels = {net: f"{net} ({', '.join(sorted(instances))})" for net, instances in inner.items()}
    return groups, {name: labels.get(net, net) for name, net in wires.items()}


# Contributions

def _part(name, columns):
    stem = name.rsplit(".", 1)[0]
    if stem != name and stem in columns:
        return True
    return any(name.endswith(suffix) and name[:-len(suffix)] in columns for suffix in ("_thermal", "_1overf"))


def generators(columns, where=OUTPUT):
    """Each element's output noise power, summed over its generators.

    A vector named as another one followed by a part, such as ".id" or "_thermal", is a share of
    that one and is left out, so that no power is counted twice.
    """
    found = {}
    for name, values in columns.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or _part(name, columns):
            continue
        match = GENERATOR.match(name)
        if match is None:
            raise NoiseError(f"{where}: {name} is no generator inside the cell")
        element = match.group("element")
        found[element] = found.get(element, 0.0) + np.asarray(values, dtype=float) ** 2
    return found


def check_sum(summed, total, where=OUTPUT):
    ratio = np.asarray(summed) / np.asarray(total)
    if np.any(np.abs(ratio - 1) > TOLERANCE):
        shown = ", ".join(f"{value:.4f}" for value in ratio)
        raise NoiseError(f"{where}: the groups add up to {shown} of the output noise power at the spots, "
                         f"not within {TOLERANCE:.0%}")


def contributions(columns, groups, wires, where=OUTPUT):
    """The input noise at the spots, and the powers by group and by wire net at the antenna."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise NoiseError(f"{where}: no {name}")
    frequency = np.asarray(columns["frequency"], dtype=float)
    if frequency.shape != (len(measure.NOISE_SPOTS_HZ),) or not np.allclose(frequency, measure.NOISE_SPOTS_HZ,
                                                                             rtol=1e-6):
        raise NoiseError(f"{where}: frequencies {frequency.tolist()} are not the spots {measure.NOISE_SPOTS_HZ}")
    output, inputs = (np.asarray(columns[name], dtype=float) for name in ("onoise_spectrum", "inoise_spectrum"))
    if np.any(output <= 0) or np.any(inputs <= 0):
        raise NoiseError(f"{where}: a noise spectrum is zero or negative")

    by_group = {name: np.zeros(len(frequency)) for name in (*GROUPS, DUMMIES, WIRING)}
    by_net = {}
    for element, power in generators(columns, where).items():
        if element not in groups:
            raise NoiseError(f"{where}: a generator sits in {element}, which the netlist doesn't hold")
        by_group[groups[element]] += power
        if element in wires:
            by_net[wires[element]] = by_net.get(wires[element], 0.0) + power
    check_sum(sum(by_group.values()), output ** 2, where)

    # The gain from the antenna squared, by which each output power is referred back
    gain = (output / inputs) ** 2
    return inputs, {name: power / gain for name, power in by_group.items()}, \
        {net: power / gain for net, power in by_net.items()}


def ranked(powers, spot=0):
    """Names from the largest power at one spot to the smallest."""
    return sorted(powers, key=lambda name: (-powers[name][spot], name))


# The run

@dataclass
class Breakdown:
    at: model.Point
    netlist: Path
    input_noise: np.ndarray
    groups: dict
    nets: dict


def breakdown(corner, temperature, netlist_path, schematic_path, kit=devices.KIT, work=Path("build/spice/noise")):
    at = model.point(corner, temperature)
    for path, source in ((netlist_path, "signoff extract writes it"), (schematic_path, "make netlist writes it")):
        if not Path(path).is_file():
            raise NoiseError(f"{path}: no netlist; {source}")
    groups, wires = assign(read_cell(netlist_path), read_cell(schematic_path), netlist_path)
    text = "\n".join(compare.breakdown_text(at, netlist_path, kit)) + "\n"
    deck = spice.Deck("noise", text, [spice.Output(OUTPUT, len(measure.NOISE_SPOTS_HZ), named=True)],
                      devices.spinit(kit))
    columns = spice.run([deck], jobs=1, work=work)[deck.name][OUTPUT]
    inputs, by_group, by_net = contributions(columns, groups, wires, f"deck {deck.name}: {OUTPUT}")
    return Breakdown(at, Path(netlist_path), inputs, by_group, by_net)


def _row(name, powers, inputs):
    return f"{name:28s}" + "".join(f" {math.sqrt(power) * 1e9:9.3f} {power / total ** 2:7.1%}"
                                   for power, total in zip(powers, inputs))


def _table(title, powers, inputs):
    lines = [f"{title:28s}" + f" {'nV/rtHz':>9s} {'share':>7s}" * len(inputs)]
    return lines + [_row(name, powers[name], inputs) for name in ranked(powers)]


def report(result):
    """The contributions as text for the terminal."""
    spots = " and ".join(f"{spot / 1e6:g} MHz" for spot in measure.NOISE_SPOTS_HZ)
    inputs = result.input_noise
    lines = [f"Noise of {result.netlist} at {result.at.name}, referred to the antenna, at {spots}",
             "Each table is ranked at the first frequency.", ""]
    lines += _table("device group", result.groups, inputs)
    lines.append(_row("sum of the groups", sum(result.groups.values()), inputs))
    lines.append(_row("bench input noise", inputs ** 2, inputs))
    lines += [""] + _table("wire resistors by net", result.nets, inputs)
    return "\n".join(lines)


def figures(result):
    """The contributions as plain data, densities in nV/rtHz and shares of the input noise power."""
    inputs = result.input_noise

    def rows(powers):
        return {name: {"nv": [math.sqrt(power) * 1e9 for power in powers[name]],
                       "share": [float(power / total ** 2) for power, total in zip(powers[name], inputs)]}
                for name in ranked(powers)}

    return {"netlist": str(result.netlist), "corner": result.at.corner, "temperature": result.at.temperature,
            "frequency_hz": list(measure.NOISE_SPOTS_HZ), "input_noise_nv": [float(value) * 1e9 for value in inputs],
            "groups": rows(result.groups), "nets": rows(result.nets)}
