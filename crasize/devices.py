"""gm/ID tables of the kit's low-threshold transistors, from crasize's own ngspice sweeps.

One deck covers one device at one corner and temperature. It holds every length as its own
instance on shared gate, drain and bulk sources, runs a nested .dc over VGS and VDS at each VSB,
and then .noise at 1 and 10 MHz on a coarser bias grid. The operating-point values are read
through the instances' @m vectors and stored per unit width in a compressed NumPy archive.
Lookups take gm/ID as the independent variable, as in the gm/ID starter kit.
"""

import math
import os
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crasize import spice

KIT = "sky130A"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 120)

# Sweep devices are 10 um wide in two 5 um fingers, the finger width of the LNA's pairs.
WIDTH_UM = 10.0
FINGERS = 2

VGS = np.round(np.arange(121) * 0.01, 4)
VDS = np.round(np.arange(49) * 0.025, 4)
NOISE_VGS = VGS[::5]
NOISE_VDS = VDS[4::4]
NOISE_HZ = (1e6, 10e6)

# What the sweep saves of each instance
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo")

QUANTITIES = ("id_w", "gm_id", "gds_id", "gmb_id", "vt", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "ft")
NOISE_QUANTITIES = ("sid_1mhz", "sid_10mhz", "svg_1mhz", "svg_10mhz")
# Interpolated as logarithms, since they span decades
LOGARITHMIC = {"id_w"} | set(NOISE_QUANTITIES)
AXES = ("l", "vsb", "vds", "vgs", "noise_vds", "noise_vgs")
METADATA = ("device", "kit", "corner", "temperature", "ngspice", "width_um", "fingers", "command")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths: tuple
    vsb: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# The pfet bins of the kit start at L = 0.35 um. The nfet's current and noise bend sharply just
# above its bin edge at 2 um, which 2.2 um follows.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", 1, (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 2.2, 3.0, 4.0),
                            (0.0, 0.2, 0.4, 0.6)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", -1, (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0), (0.0, 0.2, 0.4, 0.6)),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise TableError(f"unknown device '{name}', known: {', '.join(DEVICES)}") from None


def library(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"no kit '{kit}' under PDK_ROOT={root} (no {path})")
    return path


def models(process, res="typical", cap="typical", kit=KIT):
    """The lines that load the kit's models at a process corner with resistors and capacitors at theirs.

    The typical passives are the kit's own library section of that process. Other passives are
    loaded as that section's files with the parameter files of the passive corner swapped in.
    """
    if process not in CORNERS:
        raise TableError(f"unknown corner '{process}', known: {', '.join(CORNERS)}")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in ("typical", "high", "low"):
            raise TableError(f"{kind} corner '{value}' is none of typical, high, low")
    path = library(kit)
    if res == cap == "typical":
        return [f".lib {path} {process}"]
    root = path.parent
    parameter = {"typical": "nom", "high": "high", "low": "low"}
    lines = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameter[res]}.spice",
             f"continuous/parameters_cap_{parameter[cap]}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise TableError(f"kit '{kit}' has no {root / name}")
    return lines + [f".include {root / name}" for name in files]


def spinit(kit=KIT):
    """The kit's own ngspice settings, which every deck of its models must run under.

    The sky130 models read nf differently without ngbehavior=hsa: a 45-finger pfet then carries
    5 to 20% less current than in the kit's own mode, which is the mode signoff simulates in.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "ngspice" / "spinit"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise TableError(f"no ngspice settings of kit '{kit}' under PDK_ROOT={root} (no {path})") from None
    settings = tuple(line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*"))
    if not any("ngbehavior" in line for line in settings):
        raise TableError(f"{path}: sets no ngbehavior")
    return settings


def table_name(device_name, corner, temperature):
    sign = "m" if temperature < 0 else ""
    return f"{device_name}_{corner}_{sign}{abs(int(temperature))}.npz"


def _lengths(chosen, lengths):
    lengths = chosen.lengths if lengths is None else tuple(sorted(float(length) for length in lengths))
    shortest = min(chosen.lengths)
    for length in lengths:
        if not math.isfinite(length) or length < shortest or length > max(chosen.lengths):
            raise TableError(f"{chosen.name}: L = {length:g} um is outside the kit's range for the "
                             f"tables, {shortest:g} to {max(chosen.lengths):g} um")
    if len(set(lengths)) != len(lengths):
        raise TableError(f"{chosen.name}: a length is given twice")
    return lengths


# Decks

def vectors(chosen, count):
    """The @m vectors that the sweep saves, for count instances."""
    return [f"@m.xm{index}.m{chosen.model}[{parameter}]" for index in range(count) for parameter in PARAMETERS]


def circuit(chosen, corner, temperature, lengths, kit=KIT):
    """Sources and one instance a length, with a 1 Ohm transresistance on each drain for .noise."""
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}', known: {', '.join(CORNERS)}")
    if not -55 <= temperature <= 150:
        raise TableError(f"temperature {temperature} C is outside -55 to 150 C")
    lines = [
        f"{chosen.name} at {corner}, {temperature} C",
        f".lib {library(kit)} {corner}",
        f".temp {temperature}",
        # The default gmin across each junction is more than a weak-inversion device conducts.
        ".option gmin=1e-15",
        "vgs g 0 dc 0 ac 1",
        "vds d 0 dc 0",
        "vbs b 0 dc 0",
    ]
    for index, length in enumerate(lengths):
        lines += [
            f"vsense{index} d d{index} dc 0",
            f"xm{index} d{index} g 0 b {chosen.model} w={WIDTH_UM:g} l={length:g} nf={FINGERS}",
            f"hsense{index} n{index} 0 vsense{index} 1",
        ]
    return lines


def noise_control(chosen, count, step):
    """.noise of each instance over the coarse grid, appended to noise{step}.txt."""
    sign = chosen.polarity
    control = [
        # The save list is dropped first, since .noise would otherwise keep only those vectors.
        "delete all",
        "set appendwrite",
        "foreach vd " + " ".join(f"{sign * value:g}" for value in NOISE_VDS),
        "alter vds dc = $vd",
        "foreach vg " + " ".join(f"{sign * value:g}" for value in NOISE_VGS),
        "alter vgs dc = $vg",
    ]
    for index in range(count):
        control += [
            f"noise v(n{index}) vgs dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}",
            "setplot noise1",
            f"wrdata noise{step}.txt onoise_spectrum inoise_spectrum",
            "destroy all",
        ]
    control += ["end", "end", "unset appendwrite", "alter vds dc = 0", "alter vgs dc = 0"]
    return control, spice.Output(f"noise{step}.txt", len(NOISE_VDS) * len(NOISE_VGS) * count * len(NOISE_HZ))


def sweep_deck(chosen, corner, temperature, lengths, kit=KIT):
    """The deck of one table, with the outputs it writes."""
    sign = chosen.polarity
    lines = circuit(chosen, corner, temperature, lengths, kit)
    saved = vectors(chosen, len(lengths))
    control = [".control", "set wr_singlescale"]
    outputs = []
    for step, vsb in enumerate(chosen.vsb):
        control += [
            "save " + " ".join(saved),
            f"alter vbs dc = {-sign * vsb:g}",
            f"dc vgs 0 {sign * VGS[-1]:g} {sign * 0.01:g} vds 0 {sign * VDS[-1]:g} {sign * 0.025:g}",
            "set wr_vecnames",
            f"wrdata dc{step}.txt " + " ".join(saved),
            "unset wr_vecnames",
            "destroy all",
        ]
        noise, noise_output = noise_control(chosen, len(lengths), step)
        control += noise
        outputs += [spice.Output(f"dc{step}.txt", len(VGS) * len(VDS), ("v-sweep",) + tuple(saved)), noise_output]
    control += [".endc", ".end"]
    name = table_name(chosen.name, corner, temperature).removesuffix(".npz")
    return spice.Deck(name, "\n".join(lines + control) + "\n", outputs, spinit(kit))


# Tables

def assemble(chosen, corner, temperature, lengths, result, metadata):
    """The table's arrays from the outputs of its deck."""
    sign = chosen.polarity
    shape = (len(lengths), len(chosen.vsb), len(VDS), len(VGS))
    noise_shape = (len(lengths), len(chosen.vsb), len(NOISE_VDS), len(NOISE_VGS))
    arrays = {name: np.empty(shape) for name in QUANTITIES}
    arrays.update({name: np.empty(noise_shape) for name in NOISE_QUANTITIES})
    kelvin = temperature + 273.15
    deck_name = table_name(chosen.name, corner, temperature)

    for step in range(len(chosen.vsb)):
        data = result[f"dc{step}.txt"]
        # The inner sweep is VGS, so the rows run VGS fastest within each VDS.
        gate = data[:len(VGS), 0] * sign
        if not np.allclose(gate, VGS, atol=1e-6):
            raise TableError(f"{deck_name}: dc{step}.txt does not sweep VGS as its deck does")
        for index in range(len(lengths)):
            column = 1 + index * len(PARAMETERS)
            values = {parameter: data[:, column + number].reshape(len(VDS), len(VGS))
                      for number, parameter in enumerate(PARAMETERS)}
            current = np.abs(values["id"])
            # A current below 1e-24 A is the solver's residue, and its ratios would overflow float32.
            with np.errstate(divide="ignore", invalid="ignore"):
                per_current = np.where(current > 1e-24, 1 / current, np.nan)
            cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
            cgd = -values["cgd"] + values["cgdo"]
            arrays["id_w"][index, step] = current / WIDTH_UM
            arrays["gm_id"][index, step] = values["gm"] * per_current
            arrays["gds_id"][index, step] = values["gds"] * per_current
            arrays["gmb_id"][index, step] = values["gmbs"] * per_current
            arrays["vt"][index, step] = np.abs(values["vth"])
            arrays["cgg_w"][index, step] = cgg / WIDTH_UM
            arrays["cgs_w"][index, step] = (-values["cgs"] + values["cgso"]) / WIDTH_UM
            arrays["cgd_w"][index, step] = cgd / WIDTH_UM
            # What the drain sees besides the gate: its own total capacitance less Cgd
            arrays["cdb_w"][index, step] = (values["cdd"] + values["cgdo"] + values["capbd"] - cgd) / WIDTH_UM
            arrays["ft"][index, step] = values["gm"] / (2 * math.pi * cgg)

        noise = result[f"noise{step}.txt"].reshape(len(NOISE_VDS), len(NOISE_VGS), len(lengths), len(NOISE_HZ), -1)
        if noise.shape[-1] != 3 or not np.allclose(noise[..., 0], NOISE_HZ, rtol=1e-6):
            raise TableError(f"{deck_name}: noise{step}.txt does not hold the deck's frequencies in order")
        for index in range(len(lengths)):
            for spot, label in enumerate(("1mhz", "10mhz")):
                # The output is the drain current through a 1 Ohm transresistance.
                arrays[f"sid_{label}"][index, step] = noise[:, :, index, spot, 1] ** 2 / WIDTH_UM
                arrays[f"svg_{label}"][index, step] = noise[:, :, index, spot, 2] ** 2 * WIDTH_UM

    if not np.all(arrays["cgg_w"] > 0):
        raise TableError(f"{deck_name}: Cgg is not positive everywhere")
    table = {name: value.astype(np.float32) for name, value in arrays.items()}
    table.update({
        "l": np.array(lengths), "vsb": np.array(chosen.vsb), "vds": VDS.copy(), "vgs": VGS.copy(),
        "noise_vds": NOISE_VDS.copy(), "noise_vgs": NOISE_VGS.copy(),
    })
    table.update({key: np.array(value) for key, value in metadata.items()})
    table["temperature"] = np.array(float(temperature))
    table["kelvin"] = np.array(kelvin)
    return table


def write_table(path, arrays):
    """Writes the archive under a temporary name and renames it, so no partial table is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.partial")
    try:
        with open(temporary, "wb") as file:
            np.savez_compressed(file, **arrays)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


@dataclass
class Sweep:
    deck: spice.Deck
    device: Device
    corner: str
    temperature: int
    lengths: tuple
    kit: str


def plan(device_names=None, corners=None, temperatures=None, kit=KIT, lengths=None):
    """The sweeps of the chosen devices, corners and temperatures, every input checked."""
    chosen = [device(name) for name in (device_names or list(DEVICES))]
    corners = list(corners or CORNERS)
    for corner in corners:
        if corner not in CORNERS:
            raise TableError(f"unknown corner '{corner}', known: {', '.join(CORNERS)}")
    temperatures = list(temperatures or TEMPERATURES)
    for temperature in temperatures:
        if not float(temperature).is_integer():
            raise TableError(f"temperature {temperature} C: the tables are kept at whole degrees")
    sweeps = {}
    for part in chosen:
        part_lengths = _lengths(part, lengths)
        for corner in corners:
            for temperature in (int(value) for value in temperatures):
                deck = sweep_deck(part, corner, temperature, part_lengths, kit)
                sweeps[deck.name] = Sweep(deck, part, corner, temperature, part_lengths, kit)
    return list(sweeps.values())


def run_sweeps(sweeps, out=Path("build/tables"), jobs=None, work=Path("build/spice/tables"), progress=None,
               command=None):
    """Runs the sweeps and writes one table for each as its deck finishes. Returns the paths written.

    A failed deck raises before its table is written.
    """
    version = spice.version()
    command = command or " ".join(["crasize"] + [shlex.quote(argument) for argument in sys.argv[1:]])
    by_name = {entry.deck.name: entry for entry in sweeps}
    written = []
    for deck, result in spice.each([entry.deck for entry in sweeps], jobs=jobs, work=work):
        entry = by_name[deck.name]
        metadata = {"device": entry.device.name, "kit": entry.kit, "corner": entry.corner, "ngspice": version,
                    "width_um": WIDTH_UM, "fingers": FINGERS, "command": command}
        arrays = assemble(entry.device, entry.corner, entry.temperature, entry.lengths, result, metadata)
        path = Path(out) / table_name(entry.device.name, entry.corner, entry.temperature)
        write_table(path, arrays)
        written.append(path)
        if progress is not None:
            progress(path)
    return sorted(written)


def build(device_names=None, corners=None, temperatures=None, out=Path("build/tables"), jobs=None,
          kit=KIT, lengths=None, work=Path("build/spice/tables"), command=None):
    """Plans the sweeps and runs them."""
    return run_sweeps(plan(device_names, corners, temperatures, kit, lengths), out, jobs, work, command=command)


class Table:
    """One device's table at one corner and temperature."""

    def __init__(self, arrays, source="table"):
        self.source = str(source)
        missing = [key for key in (*AXES, *QUANTITIES, *NOISE_QUANTITIES, *METADATA, "kelvin") if key not in arrays]
        if missing:
            raise TableError(f"{self.source}: no {', '.join(missing)}")
        self.axes = {axis: self._axis(arrays[axis], axis) for axis in AXES}
        self.data = {}
        for name in (*QUANTITIES, *NOISE_QUANTITIES):
            values = np.asarray(arrays[name])
            if values.dtype.kind not in "iuf":
                raise TableError(f"{self.source}: {name} holds {values.dtype} values, not numbers")
            self.data[name] = values.astype(float)
        shape = tuple(len(self.axes[axis]) for axis in ("l", "vsb", "vds", "vgs"))
        noise_shape = tuple(len(self.axes[axis]) for axis in ("l", "vsb", "noise_vds", "noise_vgs"))
        for name, values in self.data.items():
            expected = noise_shape if name in NOISE_QUANTITIES else shape
            if values.shape != expected:
                raise TableError(f"{self.source}: {name} has shape {values.shape}, the axes give {expected}")
        self.noise_index = []
        for axis in ("vds", "vgs"):
            fine, coarse = self.axes[axis], self.axes[f"noise_{axis}"]
            index = np.searchsorted(fine, coarse - 1e-9)
            if np.any(index >= len(fine)) or not np.allclose(fine[np.minimum(index, len(fine) - 1)], coarse, atol=1e-9):
                raise TableError(f"{self.source}: the noise grid's {axis} is not on the sweep's grid")
            self.noise_index.append(index)
        self.meta = {key: self._scalar(arrays[key], key) for key in METADATA}
        self.device = str(self.meta["device"])
        if self.device not in DEVICES:
            raise TableError(f"{self.source}: holds unknown device '{self.device}'")
        self.corner = str(self.meta["corner"])
        self.temperature = self._number(self.meta["temperature"], "temperature")
        self.kelvin = self._number(self._scalar(arrays["kelvin"], "kelvin"), "kelvin")

    def _axis(self, values, axis):
        values = np.asarray(values)
        if values.dtype.kind not in "iuf":
            raise TableError(f"{self.source}: axis {axis} holds {values.dtype} values, not numbers")
        values = values.astype(float)
        if values.ndim != 1 or len(values) == 0:
            raise TableError(f"{self.source}: axis {axis} is not a list of values")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{self.source}: axis {axis} holds a value that is not finite")
        if np.any(np.diff(values) <= 0):
            raise TableError(f"{self.source}: axis {axis} is not an increasing list")
        return values

    def _scalar(self, value, key):
        value = np.asarray(value)
        if value.ndim != 0:
            raise TableError(f"{self.source}: {key} is not a single value")
        return value.item()

    def _number(self, value, key):
        if isinstance(value, (bool, str, bytes)) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{self.source}: {key} is {value!r}, not a number")
        return float(value)

    @classmethod
    def load(cls, path, kit=KIT):
        """The table in path, refused unless it is the standard sweep that its name says."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except Exception as error:
            raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None
        table = cls(arrays, path)
        table.check_sweep(path.name, kit)
        return table

    def check_sweep(self, name, kit=KIT):
        """Refuses a table that is not the standard sweep of the device, corner and temperature in its name."""
        if not float(self.temperature).is_integer() or self.corner not in CORNERS:
            raise TableError(f"{self.source}: holds {self.device} at {self.corner}, {self.temperature:g} C, "
                             f"which is no table of the standard sweep")
        expected = table_name(self.device, self.corner, self.temperature)
        if name != expected:
            raise TableError(f"{self.source}: holds {self.device} at {self.corner}, {self.temperature:g} C "
                             f"({expected}), not what its name says")
        if abs(self.kelvin - (self.temperature + 273.15)) > 1e-6:
            raise TableError(f"{self.source}: kelvin is {self.kelvin:.10g}, not {self.temperature:g} C")
        if self.meta["kit"] != kit:
            raise TableError(f"{self.source}: was swept in kit '{self.meta['kit']}', not '{kit}'")
        for key, standard in (("width_um", WIDTH_UM), ("fingers", FINGERS)):
            value = self._number(self.meta[key], key)
            if abs(value - standard) > 1e-9:
                raise TableError(f"{self.source}: {key} is {value:.10g}, the standard sweep's is {standard:g}")
        chosen = DEVICES[self.device]
        standard_axes = {"vsb": chosen.vsb, "vds": VDS, "vgs": VGS, "noise_vds": NOISE_VDS, "noise_vgs": NOISE_VGS}
        for axis, standard in standard_axes.items():
            values = self.axes[axis]
            if len(values) != len(standard) or not np.allclose(values, standard, rtol=0, atol=1e-9):
                raise TableError(f"{self.source}: axis {axis} is not the standard sweep's")
        lengths = self.axes["l"]
        if lengths[0] < min(chosen.lengths) - 1e-9 or lengths[-1] > max(chosen.lengths) + 1e-9:
            raise TableError(f"{self.source}: axis l runs from {lengths[0]:g} to {lengths[-1]:g} um, outside "
                             f"the standard {min(chosen.lengths):g} to {max(chosen.lengths):g} um")

    def lookup(self, name, gm_id, l, vds, vsb=0.0):
        """name at the given gm/ID, length (um), VDS and VSB (V, magnitudes for a pfet).

        Along VGS, gm/ID is followed from its peak towards strong inversion, and the quantity is interpolated linearly
        in the logarithm of the current density between the two grid points that bracket gm_id.
        Between drain and bulk voltages it is interpolated linearly, and between lengths as a power
        of L. A point outside the table raises TableError.
        """
        if name != "vgs" and name not in self.data:
            raise TableError(f"{self.source}: no quantity '{name}'")
        noise = name in NOISE_QUANTITIES
        vds_axis = self.axes["noise_vds" if noise else "vds"]
        where = f"{self.source}: {name} at gm/ID = {gm_id:g}, L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        lengths = self._lengths_around(l, where)
        bulk = _bracket(self.axes["vsb"], vsb, f"{where}: VSB is outside the table")
        drain = _bracket(vds_axis, vds, f"{where}: VDS is outside the table")
        values = []
        for length_index, _ in lengths:
            total = 0.0
            for bulk_index, bulk_weight in bulk:
                for drain_index, drain_weight in drain:
                    weight = bulk_weight * drain_weight
                    if weight == 0:
                        continue
                    total += weight * self._curve(name, noise, length_index, bulk_index, drain_index, gm_id, where)
            values.append(total)
        return float(_across_lengths(lengths, values))

    def at_bias(self, name, vgs, l, vds, vsb=0.0):
        """name at a bias point (V, magnitudes for a pfet) and length (um).

        Interpolated linearly along the bias axes, in the logarithm for current density and noise,
        and between lengths as a power of L. Noise quantities come from their coarser grid. A point
        outside the table raises TableError.
        """
        if name not in self.data:
            raise TableError(f"{self.source}: no quantity '{name}'")
        noise = name in NOISE_QUANTITIES
        prefix = "noise_" if noise else ""
        where = f"{self.source}: {name} at VGS = {vgs:g} V, L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        lengths = self._lengths_around(l, where)
        brackets = [
            _bracket(self.axes["vsb"], vsb, f"{where}: VSB is outside the table"),
            _bracket(self.axes[prefix + "vds"], vds, f"{where}: VDS is outside the table"),
            _bracket(self.axes[prefix + "vgs"], vgs, f"{where}: VGS is outside the table"),
        ]
        values = self.data[name]
        logarithmic = name in LOGARITHMIC
        per_length = []
        for length_index, _ in lengths:
            total = 0.0
            for bulk_index, bulk_weight in brackets[0]:
                for drain_index, drain_weight in brackets[1]:
                    for gate_index, gate_weight in brackets[2]:
                        weight = bulk_weight * drain_weight * gate_weight
                        if weight == 0:
                            continue
                        value = float(values[length_index, bulk_index, drain_index, gate_index])
                        if not math.isfinite(value) or (logarithmic and value <= 0):
                            raise TableError(f"{where}: no valid value at the grid point next to it")
                        total += weight * (math.log(value) if logarithmic else value)
            per_length.append(math.exp(total) if logarithmic else total)
        return _across_lengths(lengths, per_length)

    def _lengths_around(self, l, where):
        """The one or two table lengths that l lies at or between, with their weights in log L.

        A table may hold fewer lengths than the device's standard axis, as the tests' tables do.
        It is only read between two lengths that are neighbours on that axis, so that it gives
        what the full table would or refuses.
        """
        axis = self.axes["l"]
        brackets = _bracket(axis, l, f"{where}: L is outside the table")
        nearest = int(np.argmin(np.abs(axis - l)))
        if len(brackets) == 1 or abs(axis[nearest] - l) <= 1e-9:
            return [(nearest, 1.0)]
        (low_index, _), (high_index, _) = brackets
        low, high = axis[low_index], axis[high_index]
        skipped = [length for length in DEVICES[self.device].lengths if low + 1e-9 < length < high - 1e-9]
        if skipped:
            raise TableError(f"{where}: the table holds no length between {low:g} and {high:g} um, where the "
                             f"standard axis has {', '.join(f'{length:g}' for length in skipped)} um")
        weight = math.log(l / low) / math.log(high / low)
        return [(low_index, 1.0 - weight), (high_index, weight)]

    def gate_voltage(self, id_w, l, vds, vsb=0.0, diode=False):
        """The VGS at which the current density is id_w (A/um); a diode has VDS = VGS.

        Found by bisection, since the current density rises with VGS everywhere in the table.
        """
        gate = self.axes["vgs"]
        where = f"{self.source}: ID/W = {id_w:g} A/um at L = {l:g} um, VSB = {vsb:g} V"

        def density(vgs):
            return self.at_bias("id_w", vgs, l, vgs if diode else vds, vsb)

        if not math.isfinite(id_w) or id_w <= 0:
            raise TableError(f"{where}: the current density must be positive")
        low, high = gate[0], gate[-1]
        if diode:
            # A diode spans the drain axis too, from its first voltage with current.
            drain = self.axes["vds"]
            low, high = max(low, drain[drain > 0][0]), min(high, drain[-1])
        if not density(low) <= id_w <= density(high):
            raise TableError(f"{where}: outside the table's {density(low):.3g} to {density(high):.3g} A/um")
        for _ in range(40):
            middle = (low + high) / 2
            if density(middle) < id_w:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def _curve(self, name, noise, length_index, bulk_index, drain_index, gm_id, where):
        if noise:
            vds_index, vgs_index = self.noise_index
            fine_drain = vds_index[drain_index]
            ratio = self.data["gm_id"][length_index, bulk_index, fine_drain, vgs_index]
            density = self.data["id_w"][length_index, bulk_index, fine_drain, vgs_index]
            gate = self.axes["noise_vgs"]
        else:
            ratio = self.data["gm_id"][length_index, bulk_index, drain_index]
            density = self.data["id_w"][length_index, bulk_index, drain_index]
            gate = self.axes["vgs"]
        values = gate if name == "vgs" else self.data[name][length_index, bulk_index, drain_index]

        valid = np.isfinite(ratio) & (density > 0) & np.isfinite(values)
        if name in LOGARITHMIC:
            valid &= values > 0
        if not np.any(valid):
            raise TableError(f"{where}: no valid point on this curve")
        peak = int(np.nanargmax(np.where(valid, ratio, -np.inf)))
        end = peak
        while end + 1 < len(ratio) and valid[end + 1]:
            end += 1
        ratio, values = ratio[peak:end + 1], values[peak:end + 1]
        if not ratio.min() <= gm_id <= ratio[0]:
            raise TableError(f"{where}: gm/ID is outside the table, {ratio.min():.3g} to {ratio[0]:.3g} 1/V here")
        if len(ratio) == 1:
            return float(values[0])
        index = int(np.argmax(ratio[1:] <= gm_id))
        high, low = ratio[index], ratio[index + 1]
        step = 0.0 if high == low else (high - gm_id) / (high - low)
        if name in LOGARITHMIC:
            first, second = math.log(values[index]), math.log(values[index + 1])
            return float(math.exp(first + step * (second - first)))
        # Linear in log(ID/W), which is itself linear in gm/ID on each step
        return float(values[index] + step * (values[index + 1] - values[index]))


def _across_lengths(lengths, values):
    """Values at one or two lengths combined as a power of L where both are positive, else linearly."""
    if len(lengths) == 1:
        return values[0]
    (_, low_weight), (_, high_weight) = lengths
    low, high = values
    if low > 0 and high > 0:
        return math.exp(low_weight * math.log(low) + high_weight * math.log(high))
    return low_weight * low + high_weight * high


def _bracket(axis, value, message):
    """The grid points around value with their linear weights."""
    if not math.isfinite(value) or value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise TableError(f"{message}, {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return [(0, 1.0)]
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    return [(index, 1.0 - weight), (index + 1, weight)]
