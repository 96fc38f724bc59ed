"""Analytical model of the gm-boosted transimpedance LNA.

The paper's noise equations (8) to (12) are coded as written, with its symbols as names. The model
of our block adds what the paper leaves out: the antenna, Rz, Cp, the input capacitance, the boost
pair's coupling divider, the other noise sources, and the loop gain with both amplifier poles and
the nulling zero. Transistors come from the gm/ID tables at the operating point that the sizes and
the reference current set. The parts that the tables don't cover (resistors, capacitors, Mf and the
bias resistors) come from one small ngspice run of those parts alone at the same point.
"""

import fnmatch
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from crasize import devices, measure, spice
from crasize.lna import netlist

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The reference current of every bench, 10 uA at 27 C and proportional to absolute temperature
REFERENCE_A = 10e-6
REFERENCE_K = 300.15

LIMITS = netlist.ROOT / "signoff" / "lna.limits.toml"
CONFIGURATION = netlist.ROOT / "signoff" / "lna.toml"


def bench_sweep(start, stop, per_decade=50):
    """The frequencies of a bench's sweep, at 50 points a decade unless the bench gives another count."""
    return np.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)


AC_HZ = bench_sweep(*measure.AC_SPAN_HZ)
STB_HZ = bench_sweep(*measure.STB_SPAN_HZ)

# Bias resistors are drawn with the source from 0.1 to 1.1 V, and Mf with its source from 0 to 0.8 V.
BIAS_SOURCE_V = np.round(np.arange(101) * 0.01 + 0.1, 4)
MF_SOURCE_V = np.round(np.arange(81) * 0.01, 4)
PROBE_V = 1e-3
# Gate sweep and drain voltage of the probe of transistors whose fingers differ from the tables'
GATE_V = np.round(np.arange(121) * 0.01, 4)
WIDTH_PROBE_VDS = 0.6

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# The transistors that must stay in saturation, with their type
SATURATED = {
    "mn0": NFET, "mn1": NFET, "mp0": PFET, "mpv": PFET, "mpb": PFET, "mbr": NFET, "mpt": PFET,
    "m1": PFET, "m2": PFET, "mb1": NFET, "mb2": NFET, "mta": NFET, "mtb": NFET,
    "m5": NFET, "m6": NFET, "m7": PFET, "m8": PFET,
}
# The size entry that each instance is drawn from
SIZE_OF = {"m2": "m1", "mb1": "mb", "mb2": "mb", "mta": "mnt", "mtb": "mnt"}
# The keys that the model reads from each size entry besides the saturated transistors' w and l
NEEDED = {
    **{name: ("wname", "l") for name in ("rv", "rt", "rc", "rz")},
    **{name: ("w", "l", "m") for name in ("cb", "cx", "cv", "cc", "cf", "cp")},
    **{name: ("w", "l") for name in ("mf", "mn0", "prq", "prs", "pr")},
}


class ModelError(ValueError):
    pass


# The paper's equations, "A Low-Power CMOS Low Noise Amplifier for Space-based Low-frequency
# Radio Astronomy", Sections III and IV

def V_N_rms_R_f(R_f, T, BW):
    """(8): rms thermal noise of the feedback resistor over the bandwidth, in V."""
    return math.sqrt(4 * BOLTZMANN * T * R_f * BW)


def V_Ntotal_OUT(V_n_out_opamp, V_n_R_f):
    """(9): the amplifier's output noise and the feedback resistor's, summed in power."""
    return math.sqrt(V_n_out_opamp ** 2 + V_n_R_f ** 2)


def i_dn_squared(g_0, T):
    """(10): channel noise of a device in deep triode with conductance g_0, in A^2/Hz."""
    return 4 * BOLTZMANN * T * g_0


def v_n_opamp_squared(v_n_flicker_M12, g_m12, R_out1, g_mn2, R_out2, T, gamma):
    """(11): input-referred noise of the amplifier without the boost pair, in V^2/Hz.

    The copy of the paper prints R_out1 and R_out2 unsquared, which gives no voltage density. Each
    term is a noise current times the square of the resistance it flows into, as the text says.
    """
    A_v2 = g_mn2 * R_out2
    A_v = g_m12 * R_out1 * A_v2
    numerator = (v_n_flicker_M12 ** 2 * A_v ** 2 + 4 * BOLTZMANN * T * gamma * g_m12 * R_out1 ** 2 * A_v2 ** 2
                 + 4 * BOLTZMANN * T * gamma * g_mn2 * R_out2 ** 2)
    return numerator / (g_m12 * R_out1 * g_mn2 * R_out2) ** 2


def v_n_opamp_boosted_squared(v_n_flicker_M12, v_n_flicker_Mb12, g_m12, g_mb12, R_out1, g_mn2, R_out2, T, gamma):
    """(12): input-referred noise of the amplifier with the boost pair, in V^2/Hz, squared as in (11)."""
    g_m = g_m12 + g_mb12
    A_v2 = g_mn2 * R_out2
    A_v = g_m * R_out1 * A_v2
    numerator = ((v_n_flicker_M12 ** 2 + v_n_flicker_Mb12 ** 2) * A_v ** 2
                 + 4 * BOLTZMANN * T * gamma * g_m * R_out1 ** 2 * A_v2 ** 2
                 + 4 * BOLTZMANN * T * gamma * g_mn2 * R_out2 ** 2)
    return numerator / (g_m * R_out1 * g_mn2 * R_out2) ** 2


# Points of the specification

@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    temperature: float
    vdd: float
    params: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def kelvin(self):
        return self.temperature + 273.15

    @property
    def name(self):
        return f"{self.corner} {self.temperature:g} C"


def _toml(path):
    path = Path(path)
    try:
        return path, tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None


def points(limits=LIMITS):
    """Every corner of the specification at every temperature of its binding rows."""
    path, specification = _toml(limits)
    temperatures = set()
    for row in specification.get("spec", []):
        if not row.get("stretch") and not row.get("samples"):
            temperatures.update(row.get("at", {}).get("temp", []))
    if not temperatures or not specification.get("corner"):
        raise ModelError(f"{path}: no corners or no temperatures of binding rows")
    found = []
    for corner in specification["corner"]:
        for temperature in sorted(temperatures):
            try:
                found.append(Point(corner["name"], corner["process"], corner.get("res", "typical"),
                                   corner.get("cap", "typical"), float(temperature), float(corner["vdd"]),
                                   dict(corner["params"])))
            except KeyError as error:
                raise ModelError(f"{path}: corner {corner.get('name', '?')} has no {error}") from None
    return found


def limits(path=LIMITS):
    """The binding rows' limits by bench figure name, as (least, most) with None where open."""
    _, specification = _toml(path)
    found = {}
    for row in specification.get("spec", []):
        if row.get("stretch") or row.get("samples"):
            continue
        figure = row["figure"].split(".", 1)[-1]
        found[figure] = (row.get("min"), row.get("max"))
    return found


def point(corner, temperature, limits=LIMITS):
    for candidate in points(limits):
        if candidate.corner == corner and candidate.temperature == float(temperature):
            return candidate
    raise ModelError(f"{limits}: no point {corner} at {temperature:g} C")


def spice_options(configuration=CONFIGURATION):
    """The .option line of the project's sign-off configuration, so that both simulate alike."""
    options = _toml(configuration)[1].get("spice", {}).get("options", "")
    return [f".option {options}"] if options else []


# Parts outside the tables

@dataclass
class Elements:
    """Resistances (Ohm) and capacitances (F) by size entry, Mf's conductance against its source
    voltage, and a bias resistor's conductance against its source voltage."""

    resistance: dict
    capacitance: dict
    mf_source: np.ndarray
    mf_conductance: np.ndarray
    bias_source: np.ndarray
    bias_conductance: np.ndarray
    replica_current: float
    width_factor: dict = field(default_factory=dict)

    def density_factor(self, name, vgs):
        """A transistor's current density over the tables', where its fingers are narrower or wider."""
        if name not in self.width_factor:
            return 1.0
        return _within(GATE_V, self.width_factor[name], vgs, f"{name}'s gate voltage")

    def feedback_conductance(self, source):
        return _within(self.mf_source, self.mf_conductance, source, "Mf's source voltage")

    def bias(self, source):
        return _within(self.bias_source, self.bias_conductance, source, "a bias resistor's source voltage")


def _within(axis, values, at, what):
    if not axis[0] <= at <= axis[-1]:
        raise ModelError(f"{what} {at:.3f} V is outside the {axis[0]:g} to {axis[-1]:g} V drawn")
    return float(np.interp(at, axis, values))


def elements_deck(sizes, at, kit=devices.KIT, vtune=1.2):
    """One deck of every resistor, capacitor, Mf and one bias resistor with its replica, at a point."""
    check_sizes(sizes)
    resistors = {name: entry for name, entry in sizes.items() if "wname" in entry}
    capacitors = {name: entry for name, entry in sizes.items() if "m" in entry}
    reference = REFERENCE_A * at.kelvin / REFERENCE_K

    lines = [f"LNA parts outside the tables at {at.name}", *devices.models(at.process, at.res, at.cap, kit),
             f".temp {at.temperature:g}", *spice_options()]
    for name, entry in resistors.items():
        segment = entry["l"] / entry.get("segments", 1)
        lines += [f"vr_{name} r_{name} 0 dc 1", f"xr_{name} r_{name} 0 0 sky130_fd_pr__res_high_po_{entry['wname']} "
                                                f"l={segment:g}"]
    for name, entry in capacitors.items():
        lines += [f"vc_{name} c_{name} 0 dc 0 ac 1",
                  f"xc_{name} c_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={entry['w']:g} l={entry['l']:g} m={entry['m']:g}"]
    mf, mn0, prq, prs, pr = (sizes[name] for name in ("mf", "mn0", "prq", "prs", "pr"))
    lines += [
        # Mf with 1 mV across it, its gate at vtune and its source swept
        f"vmf_gate mf_gate 0 dc {vtune:g}",
        "vmf_source mf_source 0 dc 0",
        f"vmf_drain mf_drain mf_source dc {PROBE_V:g}",
        f"xmf mf_drain mf_gate mf_source 0 sky130_fd_pr__nfet_01v8_lvt w={mf['w']:g} l={mf['l']:g} nf=1",
        # A bias resistor with its replica diode and the replica's current sink, as in the block
        f"vsupply supply 0 dc {at.vdd:g}",
        f"iref supply reference dc {reference:g}",
        f"xmn0 reference reference 0 0 sky130_fd_pr__nfet_01v8_lvt w={mn0['w']:g} l={mn0['l']:g} nf={mn0.get('nf', 1):g}",
        "vbias_source bias_source 0 dc 0.4",
        "vbias_sink bias_sink bias_gate dc 0",
        f"xq bias_gate bias_gate bias_source bias_source sky130_fd_pr__pfet_01v8_lvt w={prq['w']:g} l={prq['l']:g} nf=1",
        f"xs bias_sink reference 0 0 sky130_fd_pr__nfet_01v8_lvt w={prs['w']:g} l={prs['l']:g} nf=1",
        f"vbias_drain bias_drain bias_source dc {-PROBE_V:g}",
        f"xp bias_drain bias_gate bias_source bias_source sky130_fd_pr__pfet_01v8_lvt w={pr['w']:g} l={pr['l']:g} nf=1",
    ]
    odd = odd_widths(sizes)
    for name, (kind, entry) in odd.items():
        sign = -1 if kind == PFET else 1
        lines += [
            f"vwg_{name} wg_{name} 0 dc 0",
            f"vwa_{name} wa_{name} 0 dc {sign * WIDTH_PROBE_VDS:g}",
            f"vwb_{name} wb_{name} 0 dc {sign * WIDTH_PROBE_VDS:g}",
            f"xwa_{name} wa_{name} wg_{name} 0 0 sky130_fd_pr__{kind} w={entry['w']:g} l={entry['l']:g} "
            f"nf={entry.get('nf', 1):g}",
            f"xwb_{name} wb_{name} wg_{name} 0 0 sky130_fd_pr__{kind} w={devices.WIDTH_UM:g} l={entry['l']:g} "
            f"nf={devices.FINGERS}",
        ]
    resistor_currents = " ".join(f"i(vr_{name})" for name in resistors)
    capacitor_currents = " ".join(f"i(vc_{name})" for name in capacitors)
    lines += [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        # A sweep of one point, so that the file's first column is a known scale
        f"dc vr_{next(iter(resistors))} 1 1 1",
        f"wrdata resistors.txt {resistor_currents}",
        "ac lin 1 1meg 1meg",
        f"wrdata capacitors.txt {capacitor_currents}",
        f"dc vmf_source {MF_SOURCE_V[0]:g} {MF_SOURCE_V[-1]:g} 0.01",
        "wrdata mf.txt i(vmf_drain)",
        f"dc vbias_source {BIAS_SOURCE_V[0]:g} {BIAS_SOURCE_V[-1]:g} 0.01",
        "wrdata bias.txt i(vbias_drain) i(vbias_sink)",
    ]
    for name, (kind, _) in odd.items():
        sign = -1 if kind == PFET else 1
        lines += [f"dc vwg_{name} 0 {sign * GATE_V[-1]:g} {sign * 0.01:g}",
                  f"wrdata width_{name}.txt i(vwa_{name}) i(vwb_{name})"]
    lines += [".endc", ".end"]
    outputs = [
        spice.Output("resistors.txt", 1, ("v-sweep",) + tuple(f"i(vr_{name})" for name in resistors)),
        spice.Output("capacitors.txt", 1, ("frequency",) + tuple(f"i(vc_{name})" for name in capacitors for _ in "ri")),
        spice.Output("mf.txt", len(MF_SOURCE_V), ("v-sweep", "i(vmf_drain)")),
        spice.Output("bias.txt", len(BIAS_SOURCE_V), ("v-sweep", "i(vbias_drain)", "i(vbias_sink)")),
    ]
    outputs += [spice.Output(f"width_{name}.txt", len(GATE_V), ("v-sweep", f"i(vwa_{name})", f"i(vwb_{name})"))
                for name in odd]
    name = f"elements_{at.corner}_{at.temperature:g}".replace("-", "m")
    return spice.Deck(name, "\n".join(lines) + "\n", outputs, devices.spinit(kit))


def check_sizes(sizes):
    """Every size entry and key that the model reads, or ModelError naming the first one missing."""
    needed = {**{SIZE_OF.get(name, name): ("w", "l") for name in SATURATED}, **NEEDED}
    for name, keys in needed.items():
        entry = sizes.get(name)
        if not isinstance(entry, dict):
            raise ModelError(f"the sizes have no entry {name}")
        for key in keys:
            if key not in entry:
                raise ModelError(f"the sizes have no {name}.{key} ({name} has {', '.join(sorted(entry)) or 'no keys'})")


def odd_widths(sizes):
    """The saturated transistors' size entries whose fingers are not the tables' width, with their type."""
    finger = devices.WIDTH_UM / devices.FINGERS
    found = {}
    for name, kind in SATURATED.items():
        entry = sizes.get(SIZE_OF.get(name, name))
        if entry is None:
            raise ModelError(f"the sizes have no entry {SIZE_OF.get(name, name)}")
        if "w" not in entry:
            raise ModelError(f"the sizes have no {SIZE_OF.get(name, name)}.w")
        if abs(entry["w"] / entry.get("nf", 1) - finger) > 1e-9:
            found[SIZE_OF.get(name, name)] = (kind, entry)
    return found


def read_elements(sizes, result):
    """Elements from the outputs of elements_deck."""
    resistors = [name for name, entry in sizes.items() if "wname" in entry]
    capacitors = [name for name, entry in sizes.items() if "m" in entry]
    currents = result["resistors.txt"][0, 1:]
    if np.any(currents >= 0):
        raise ModelError("a resistor drew no current from its 1 V source")
    resistance = {name: -sizes[name].get("segments", 1) / current for name, current in zip(resistors, currents)}
    row = result["capacitors.txt"][0]
    capacitance = {}
    for index, name in enumerate(capacitors):
        capacitance[name] = abs(row[2 + 2 * index]) / (2 * math.pi * 1e6)
    mf = result["mf.txt"]
    if not np.allclose(mf[:, 0], MF_SOURCE_V, atol=1e-6):
        raise ModelError("mf.txt does not sweep Mf's source as its deck does")
    bias = result["bias.txt"]
    if not np.allclose(bias[:, 0], BIAS_SOURCE_V, atol=1e-6):
        raise ModelError("bias.txt does not sweep the bias resistor's source as its deck does")
    factors = {}
    for name, (_, entry) in odd_widths(sizes).items():
        sweep = result[f"width_{name}.txt"]
        if not np.allclose(np.abs(sweep[:, 0]), GATE_V, atol=1e-6):
            raise ModelError(f"width_{name}.txt does not sweep the gate as its deck does")
        with np.errstate(divide="ignore", invalid="ignore"):
            factor = (np.abs(sweep[:, 1]) / entry["w"]) / (np.abs(sweep[:, 2]) / devices.WIDTH_UM)
        # Below any current the ratio is noise; the first point with current stands for it.
        valid = np.isfinite(factor) & (np.abs(sweep[:, 2]) > 1e-15)
        if not np.any(valid):
            raise ModelError(f"width_{name}.txt: no current in the sweep")
        factors[name] = np.where(valid, factor, factor[valid][0])
    # The drain sources hold the drain 1 mV off the source, so a conductance is current over 1 mV.
    return Elements(resistance, capacitance, MF_SOURCE_V, np.abs(mf[:, 1]) / PROBE_V, BIAS_SOURCE_V,
                    np.abs(bias[:, 1]) / PROBE_V, float(np.median(np.abs(bias[:, 2]))), factors)


def elements(sizes, at, work=Path("build/spice/model"), kit=devices.KIT):
    deck = elements_deck(sizes, at, kit)
    return read_elements(sizes, spice.run([deck], jobs=1, work=work)[deck.name])


# Operating point

@dataclass
class Bias:
    """One transistor at its operating point, voltages as magnitudes."""

    device: str
    w: float
    l: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    cgg: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cdb: float = 0.0
    sid_1mhz: float = 0.0
    sid_10mhz: float = 0.0
    vdsat: float = 0.0

    @property
    def margin(self):
        return self.vds - self.vdsat

    def sid(self, frequency):
        """Drain current noise (A^2/Hz), log-log between the tables' 1 and 10 MHz."""
        slope = math.log(self.sid_10mhz / self.sid_1mhz) / math.log(10)
        return self.sid_1mhz * (np.asarray(frequency) / 1e6) ** slope


def characterise(table, w, l, vgs, vds, vsb, current, kelvin):
    """A Bias with every small-signal value from the table at its bias."""
    bias = Bias(table.device, w, l, vgs, vds, vsb, current)
    ratio = table.at_bias("gm_id", vgs, l, vds, vsb)
    bias.gm = ratio * current
    bias.gds = table.at_bias("gds_id", vgs, l, vds, vsb) * current
    bias.gmb = table.at_bias("gmb_id", vgs, l, vds, vsb) * current
    for name in ("cgg", "cgs", "cgd", "cdb"):
        setattr(bias, name, table.at_bias(f"{name}_w", vgs, l, vds, vsb) * w)
    # The noise grid starts at VDS = 0.1 V, which every saturated device here clears.
    noise_vds = max(vds, table.axes["noise_vds"][0])
    bias.sid_1mhz = table.at_bias("sid_1mhz", vgs, l, noise_vds, vsb) * w
    bias.sid_10mhz = table.at_bias("sid_10mhz", vgs, l, noise_vds, vsb) * w
    # V* = 2 ID/gm, and at least 4 kT/q, where a weak-inversion current is within 2% of saturation.
    bias.vdsat = max(2 / ratio, 4 * BOLTZMANN * kelvin / CHARGE)
    return bias


@dataclass
class OperatingPoint:
    point: Point
    voltages: dict
    currents: dict
    transistors: dict

    @property
    def idd(self):
        return sum(self.currents[name] for name in ("reference", "pb", "vcm", "vbn", "tail", "m5", "m8", "replicas"))

    def saturation(self):
        """Every saturated transistor's margin VDS - VDsat (V), least first."""
        return sorted(((name, bias.margin) for name, bias in self.transistors.items()), key=lambda item: item[1])


def _size(sizes, name):
    entry = sizes[SIZE_OF.get(name, name)]
    return float(entry["w"]), float(entry["l"])


def operating_point(sizes, tables, parts, at, iterations=200, tolerance=1e-7):
    """The DC operating point from the mirror ratios, the tables and the resistors.

    Each branch is solved for its gate voltage at its current, and every drain voltage that a
    current depends on is iterated to a fixed point. The output sits at vcm, where the loop holds it.
    """
    check_sizes(sizes)
    n, p = tables[NFET], tables[PFET]
    vdd = at.vdd
    reference = REFERENCE_A * at.kelvin / REFERENCE_K
    w = {name: _size(sizes, name) for name in SATURATED}
    r_v, r_t = parts.resistance["rv"], parts.resistance["rt"]

    def flow(table, name, vgs, vds, vsb):
        width, length = w[name]
        return width * table.at_bias("id_w", vgs, length, vds, vsb) * parts.density_factor(SIZE_OF.get(name, name), vgs)

    def gate(table, name, current, vds, vsb, diode=False):
        width, length = w[name]
        key = SIZE_OF.get(name, name)
        vgs = table.gate_voltage(current / width, length, vds, vsb, diode)
        for _ in range(3 if key in parts.width_factor else 0):
            vgs = table.gate_voltage(current / width / parts.density_factor(key, vgs), length, vds, vsb, diode)
        return vgs

    v = {"pb": vdd - 0.6, "vcm": 0.4, "vbn": 0.7, "tr": 0.15, "tp": 0.9, "x": 0.55, "tn": 0.15, "z": 0.5}
    vgs_n0 = gate(n, "mn0", reference, 0, 0, diode=True)
    for _ in range(iterations):
        old = dict(v)
        current = {"reference": reference}
        current["pb"] = flow(n, "mn1", vgs_n0, v["pb"], 0)
        vsg_p0 = gate(p, "mp0", current["pb"], 0, 0, diode=True)
        v["pb"] = vdd - vsg_p0
        current["vcm"] = flow(p, "mpv", vsg_p0, vdd - v["vcm"], 0)
        v["vcm"] = current["vcm"] * r_v
        current["vbn"] = flow(p, "mpb", vsg_p0, vdd - v["vbn"], 0)
        v["tr"] = current["vbn"] * r_t
        v["vbn"] = v["tr"] + gate(n, "mbr", current["vbn"], 0, v["tr"], diode=True)
        current["tail"] = flow(p, "mpt", vsg_p0, vdd - v["tp"], 0)
        half = current["tail"] / 2
        vsg1 = gate(p, "m1", half, v["tp"] - v["x"], vdd - v["tp"])
        v["tp"] = v["vcm"] + vsg1
        v["x"] = gate(n, "mta", half, v["tn"], 0)
        vgs_b = gate(n, "mb1", half, v["x"] - v["tn"], v["tn"])
        v["tn"] = v["vbn"] - vgs_b
        current["m5"] = flow(n, "m5", v["x"], v["z"], 0)
        vsg7 = gate(p, "m7", current["m5"], 0, 0, diode=True)
        v["z"] = vdd - vsg7
        # M8 mirrors M7 and sets the second stage's current; M6 takes it at the Y that the loop sets.
        current["m8"] = flow(p, "m8", vsg7, vdd - v["vcm"], 0)
        if max(abs(v[key] - old[key]) for key in v) < tolerance:
            break
    else:
        raise ModelError(f"{at.name}: the operating point did not settle in {iterations} steps")
    v["out"] = v["in"] = v["vcm"]
    v["y"] = gate(n, "m6", current["m8"], v["out"], 0)
    current["replicas"] = 2 * parts.replica_current

    kelvin = at.kelvin
    transistors = {}

    def add(name, table, vgs, vds, vsb, amount):
        transistors[name] = characterise(table, *w[name], vgs, vds, vsb, amount, kelvin)

    add("mn0", n, vgs_n0, vgs_n0, 0, reference)
    add("mn1", n, vgs_n0, v["pb"], 0, current["pb"])
    add("mp0", p, vsg_p0, vsg_p0, 0, current["pb"])
    add("mpv", p, vsg_p0, vdd - v["vcm"], 0, current["vcm"])
    add("mpb", p, vsg_p0, vdd - v["vbn"], 0, current["vbn"])
    add("mbr", n, v["vbn"] - v["tr"], v["vbn"] - v["tr"], v["tr"], current["vbn"])
    add("mpt", p, vsg_p0, vdd - v["tp"], 0, current["tail"])
    for name in ("m1", "m2"):
        add(name, p, vsg1, v["tp"] - v["x"], vdd - v["tp"], half)
    for name in ("mb1", "mb2"):
        add(name, n, vgs_b, v["x"] - v["tn"], v["tn"], half)
    for name in ("mta", "mtb"):
        add(name, n, v["x"], v["tn"], 0, half)
    add("m5", n, v["x"], v["z"], 0, current["m5"])
    add("m7", p, vsg7, vsg7, 0, current["m5"])
    add("m6", n, v["y"], v["out"], 0, current["m8"])
    add("m8", p, vsg7, vdd - v["out"], 0, current["m8"])
    return OperatingPoint(at, v, current, transistors)


# Small-signal model

@dataclass
class Network:
    """The small-signal quantities of the block at one operating point."""

    kelvin: float
    antenna: tuple
    g_mp: float
    g_mn: float
    r_1: float
    c_x: float
    c_y: float
    g_m6: float
    g_2: float
    c_2: float
    c_c: float
    r_c: float
    mirror_pole: float
    g_m5: float
    mirror_ratio: float
    c_in_gate: float
    c_gd1: float
    c_b: float
    c_gate_b: float
    c_gd_b: float
    g_0: float
    r_z: float
    c_f: float
    c_p: float
    c_v: float
    g_vcm: float
    g_gate: float
    g_tail: float
    mirror_gain: float
    mn1_gain: float
    noise: dict

    def s(self, frequency):
        return 2j * math.pi * np.asarray(frequency, dtype=float)

    def antenna_impedance(self, frequency):
        resistance, inductance, capacitance = self.antenna
        s = self.s(frequency)
        return resistance + s * inductance + 1 / (s * capacitance)

    def branch_impedance(self, frequency):
        """Rz with Cp across it, in series with Cf."""
        s = self.s(frequency)
        return self.r_z / (1 + s * self.r_z * self.c_p) + 1 / (s * self.c_f)

    def feedback_impedance(self, frequency):
        return 1 / (self.g_0 + 1 / self.branch_impedance(frequency))

    def first_stage(self, frequency):
        """Impedance of X (or Y without Cc) to ground, and the boost gates' coupling from in."""
        s = self.s(frequency)
        z_x = self.r_1 / (1 + s * self.r_1 * self.c_x)
        total = self.c_b + self.c_gate_b + self.c_gd_b
        coupling = np.full(np.shape(s), self.c_b / total, dtype=complex)
        # The coupling sets the first stage's gm, and with it the swing of X that Cgd of the boost
        # gate sees, so the two are iterated.
        for _ in range(6):
            gain_x = (self.g_mp + coupling * self.g_mn) / 2 * z_x
            coupling = (self.c_b - self.c_gd_b * gain_x) / total
        return z_x, coupling

    def amplifier(self, frequency, load=None):
        """Open-loop gain from in (vcm at the other input) to out, inverting, and output impedance.

        out = -A v(in) + Z_out I for a current I into out. Half the first stage's differential current
        flows into each of X and Y. Y drives M6 with Cc and Rc back from out, X drives out through
        M5 and the M7-M8 mirror, whose pole is kept. With a load admittance at out, both are loaded.
        """
        s = self.s(frequency)
        z_x, coupling = self.first_stage(frequency)
        g_m = self.g_mp + coupling * self.g_mn
        y_c = s * self.c_c / (1 + s * self.r_c * self.c_c)
        g_1 = 1 / self.r_1
        out_node = self.g_2 + s * self.c_2 + (0 if load is None else load)
        y_node = g_1 + s * self.c_y
        denominator = (out_node + y_c) * (y_node + y_c) + (self.g_m6 - y_c) * y_c
        mirror = 1 / (1 + s / self.mirror_pole)
        z_out = (y_node + y_c) / denominator
        gain = g_m / 2 * ((self.g_m6 - y_c) / denominator + self.g_m5 * self.mirror_ratio * z_x * mirror * z_out)
        return gain, z_out

    def input_admittance(self, frequency):
        s = self.s(frequency)
        z_x, coupling = self.first_stage(frequency)
        g_m = self.g_mp + coupling * self.g_mn
        gain_x = g_m / 2 * z_x
        return s * (self.c_in_gate + self.c_gd1 * (1 + gain_x) + self.c_b * (1 - coupling))

    def poles(self):
        """The two amplifier poles and the nulling zero (Hz) of the usual Miller approximations."""
        c_1, c_2, c_c = self.c_y, self.c_2, self.c_c
        a_1 = self.r_1 * (c_1 + c_c) + (c_2 + c_c) / self.g_2 + self.g_m6 * self.r_1 * c_c / self.g_2
        a_2 = self.r_1 / self.g_2 * (c_1 * c_2 + c_c * (c_1 + c_2))
        zero = 1 / (c_c * (self.r_c - 1 / self.g_m6))
        return 1 / (2 * math.pi * a_1), a_1 / (2 * math.pi * a_2), zero / (2 * math.pi)

    def loop_gain(self, frequency):
        """Loop gain with the loop broken at out, as the stb bench breaks it."""
        z_ant = self.antenna_impedance(frequency)
        z_f = self.feedback_impedance(frequency)
        z_in = 1 / (1 / z_ant + self.input_admittance(frequency))
        gain, _ = self.amplifier(frequency, load=1 / (z_f + z_in))
        return gain * z_in / (z_f + z_in)

    def response(self, frequency, antenna=0.0, amplifier_input=0.0, into_in=0.0, branch=0.0, into_out=0.0):
        """out for sources at one frequency set: the antenna's voltage, a voltage in series with the
        amplifier's input, a current into in, a voltage in series with the Rz-Cf branch, a current
        into out."""
        z_ant = self.antenna_impedance(frequency)
        z_b = self.branch_impedance(frequency)
        z_f = self.feedback_impedance(frequency)
        gain, z_out = self.amplifier(frequency)
        y = 1 / z_ant + 1 / z_f + self.input_admittance(frequency)
        a = (z_out / z_f - gain) / (1 + z_out / z_f)
        b = (-gain * amplifier_input - z_out * branch / z_b + z_out * into_out) / (1 + z_out / z_f)
        inward = antenna / z_ant + into_in + branch / z_b
        v_in = (inward + b / z_f) / (y - a / z_f)
        return a * v_in + b

    def gain(self, frequency):
        return self.response(frequency, antenna=1.0)

    def amplifier_noise(self, frequency):
        """Each contributor that acts at the amplifier's input, as a voltage there (V^2/Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        s = self.s(frequency)
        four_kt = 4 * BOLTZMANN * self.kelvin
        z_x, coupling = self.first_stage(frequency)
        g_m = np.abs(self.g_mp + coupling * self.g_mn)
        noise = self.noise

        def sid(*names):
            return sum(noise[name](frequency) for name in names)

        # Each device of both pairs sends its whole drain noise into the difference of X and Y.
        gate_node = 1 / (self.g_gate + s * (self.c_b + self.c_gate_b + self.c_gd_b))
        # The tails' and mirrors' noise is common to X and Y, where the split tail holds it. It
        # reaches out through the difference of the X path and the Y path, which cancel only where
        # M5 through the mirror matches M6, and there only below the mirror's pole. The
        # differential gain is taken from the mean of the two paths.
        tail = sid("mpt", "mta", "mtb") + self.mirror_gain ** 2 * (sid("mp0", "mn1") + self.mn1_gain ** 2 * sid("mn0"))
        common = tail / self.g_tail ** 2
        x_path = self.g_m5 * self.mirror_ratio / (1 + s / self.mirror_pole)
        mirror_error = np.abs((self.g_m6 - x_path) / ((self.g_m6 + x_path) / 2)) ** 2
        return {
            "input pair": sid("m1", "m2") / g_m ** 2,
            "boost pair": sid("mb1", "mb2") / g_m ** 2,
            "boost-gate bias resistors": 2 * four_kt * self.g_gate * np.abs(gate_node * self.g_mn) ** 2 / g_m ** 2,
            "vcm": four_kt * self.g_vcm / np.abs(self.g_vcm + s * self.c_v) ** 2,
            "tails and bias mirrors": common * mirror_error / np.abs(g_m * z_x) ** 2,
        }

    def input_noise(self, frequency):
        """Each contributor's noise at the antenna (V^2/Hz), its resistance noiseless."""
        frequency = np.asarray(frequency, dtype=float)
        s = self.s(frequency)
        four_kt = 4 * BOLTZMANN * self.kelvin
        signal = np.abs(self.gain(frequency)) ** 2

        def referred(**source):
            return np.abs(self.response(frequency, **source)) ** 2 / signal

        noise = self.noise
        mirror = np.abs(1 / (1 + s / self.mirror_pole)) ** 2
        # M6 and M8 drive out directly, and M5 and M7 through the mirror's current ratio.
        second = (noise["m6"](frequency) + noise["m8"](frequency)
                  + self.mirror_ratio ** 2 * mirror * (noise["m5"](frequency) + noise["m7"](frequency)))
        branch = four_kt * self.r_z / np.abs(1 + s * self.r_z * self.c_p) ** 2

        unit = referred(amplifier_input=1.0)
        found = {name: unit * value for name, value in self.amplifier_noise(frequency).items()}
        found["second stage"] = referred(into_out=1.0) * second
        found["Rz"] = referred(branch=1.0) * branch
        found["Mf"] = referred(into_in=1.0) * i_dn_squared(self.g_0, self.kelvin)
        return found


def network(op, parts, at):
    """The small-signal network at an operating point."""
    t = op.transistors
    c = parts.capacitance
    m1, mb1 = t["m1"], t["mb1"]
    rant, lant, cant = (float(at.params[name]) for name in ("rant", "lant", "cant"))
    node = (parts.capacitance["cx"] + m1.cgd + m1.cdb + mb1.cgd + mb1.cdb + t["mta"].cgg)
    return Network(
        kelvin=at.kelvin,
        antenna=(rant, lant, cant),
        g_mp=m1.gm,
        g_mn=mb1.gm,
        r_1=1 / (m1.gds + mb1.gds),
        c_x=node + t["m5"].cgg,
        c_y=node + t["m6"].cgs + (t["m6"].cgg - t["m6"].cgs - t["m6"].cgd),
        g_m6=t["m6"].gm,
        g_2=t["m6"].gds + t["m8"].gds,
        c_2=float(at.params["cload"]) + t["m6"].cdb + t["m8"].cdb + t["m8"].cgd,
        c_c=c["cc"] + t["m6"].cgd,
        r_c=parts.resistance["rc"],
        mirror_pole=t["m7"].gm / (t["m7"].cgg + t["m8"].cgg + t["m7"].cdb + t["m5"].cdb + t["m5"].cgd),
        g_m5=t["m5"].gm,
        mirror_ratio=t["m8"].gm / t["m7"].gm,
        c_in_gate=m1.cgs / 2 + (m1.cgg - m1.cgs - m1.cgd),
        c_gd1=m1.cgd,
        c_b=c["cb"],
        c_gate_b=mb1.cgs / 2 + (mb1.cgg - mb1.cgs - mb1.cgd),
        c_gd_b=mb1.cgd,
        g_0=parts.feedback_conductance(op.voltages["vcm"]),
        r_z=parts.resistance["rz"],
        c_f=c["cf"],
        c_p=c["cp"],
        c_v=c["cv"],
        g_vcm=parts.bias(op.voltages["vcm"]),
        g_gate=parts.bias(op.voltages["vbn"]),
        g_tail=t["mta"].gm + t["mtb"].gm,
        # The mirrors' noise at pb reaches the tail scaled by the tail's gm over the diode's.
        mirror_gain=t["mpt"].gm / t["mp0"].gm,
        mn1_gain=t["mn1"].gm / t["mn0"].gm,
        noise={name: bias.sid for name, bias in t.items()},
    )


# Predictions

@dataclass
class Prediction:
    point: Point
    figures: dict
    contributors: dict
    operating: OperatingPoint
    network: Network


def predict(sizes, tables, parts, at):
    """The bench figures that the model predicts at a point, with the noise contributors."""
    op = operating_point(sizes, tables, parts, at)
    net = network(op, parts, at)
    gain = net.gain(AC_HZ)
    try:
        mid_db, low, high = measure.band(AC_HZ, gain, what=f"model at {at.name}")
        margin, crossover, gain_margin = measure.stability(STB_HZ, net.loop_gain(STB_HZ), what=f"model at {at.name}")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    spots = np.array(measure.NOISE_SPOTS_HZ)
    contributors = net.input_noise(spots)
    total = sum(contributors.values())
    figures = {
        "gain_mid_db": mid_db, "f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6,
        "vn_1mhz_nv": math.sqrt(total[0]) * 1e9, "vn_10mhz_nv": math.sqrt(total[1]) * 1e9,
        "pm_deg": margin, "fc_mhz": crossover / 1e6, "idd_ua": op.idd * 1e6,
    }
    shares = {name: (float(value[0] / total[0]), float(value[1] / total[1])) for name, value in contributors.items()}
    return Prediction(at, figures, shares, op, net)


def failure_key(at, device):
    """The pending key of a device out of saturation at a point, ending as saturation_ff_m40_mta."""
    sign = "m" if at.temperature < 0 else ""
    return f"crasize:equations:saturation_{at.corner}_{sign}{abs(at.temperature):g}_{device}"


def saturation_failures(prediction):
    """(key, message) for each device short of saturation at the prediction's point."""
    at = prediction.point
    return [(failure_key(at, device), f"{at.name}: {device} is {-margin * 1e3:.0f} mV short of saturation")
            for device, margin in prediction.operating.saturation() if margin < 0]


def pending_rows(path, prefix):
    """The keys of the pending list that start with prefix."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")
            and line.split()[0].startswith(prefix)]


def sort_failures(failures, rows, complete):
    """Failures split into those that fail and those a pending row holds open, with the rows under
    which nothing failed. A row is only found stale when every point was judged."""
    failing = [(key, message) for key, message in failures if not any(fnmatch.fnmatchcase(key, row) for row in rows)]
    held = [(key, message) for key, message in failures if (key, message) not in failing]
    stale = [row for row in rows if complete and not any(fnmatch.fnmatchcase(key, row) for key, _ in failures)]
    return failing, held, stale


def load_tables(folder, at):
    """The two devices' tables at a point."""
    found = {}
    for name in (NFET, PFET):
        table = devices.Table.load(Path(folder) / devices.table_name(name, at.process, at.temperature))
        if table.corner != at.process or table.temperature != at.temperature:
            raise ModelError(f"{table.source}: holds {table.corner} at {table.temperature:g} C, not {at.name}")
        found[name] = table
    return found
