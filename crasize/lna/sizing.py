"""Analytical sizing of the LNA from its specification and the gm/ID tables.

Each device group gets a gm/ID and a length from the tables, its current from the supply, noise and
gain-bandwidth budgets, and its width from the current density. Cc follows from the gain-bandwidth
that the upper band edge needs, the second stage from its output pole, and Rc from that pole. The
sizes that these equations set are written into a copy of the landed sizes file, and the model then
predicts every figure and checks saturation at the 15 points of the specification.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from crasize import devices, spice
from crasize.lna import model, netlist

NFET, PFET = model.NFET, model.PFET

# Noise and supply current were worst at fs and 120 C in the last sign-off, the upper band edge at
# ss and 120 C.
NOISE_POINT = ("fs", 120.0)
BAND_POINT = ("ss", 120.0)

NOISE_TARGET = 0.95
BAND_TARGET = 1.08
# The project's rows judge the supply at 1.03 of the reference current (review finding R14).
REFERENCE_SPREAD = 1.03
SUPPLY_TARGET = 0.99

GAIN_RANGE = (14.0, 16.0)
# Each share is of the noise target's power at 1 MHz.
RZ_SHARE = 0.15
GATE_RESISTOR_SHARE = 0.01
# The second stage, the mirrors, Mf and vcm
OTHER_SHARE = 0.1
VCM_FOLLOW = 0.03
INPUT_CAPACITANCE = 1.3e-12
SPLIT_TAIL_GM_ID = 14.0
SECOND_STAGE_GM_ID = 12.0
# The X side's noise counts by the read-out mirror's ratio, so M8 carries at most four times M5's current.
MIRROR_RATIO = 4

# Drain and bulk voltages at which the pairs are read: M1 has about 0.3 V across it and its source
# 0.3 V below its well, the boost pair about 0.3 V and its source 0.2 V above ground.
PAIR_VDS = 0.3
INPUT_VSB = 0.3
BOOST_VSB = 0.2
SECOND_STAGE_VDS = 0.4
SPLIT_TAIL_VDS = 0.2
SATURATION_MARGIN = 0.03
# The model reads each device at its own drain and bulk voltages, where a density close to the
# weak-inversion edge of a 120 C table can fall outside it, so pairs keep this factor clear of it
# at the highest drain voltage they reach.
DENSITY_GUARD = 1.3
GUARD_VDS = 0.6

MIM_PARAMETERS = Path("libs.tech/combined/rescap/res_typical__cap_typical__lin.spice")


@dataclass(frozen=True)
class Range:
    low: float
    high: float
    step: float

    def values(self):
        count = round((self.high - self.low) / self.step)
        return [round(self.low + index * self.step, 6) for index in range(count + 1)]

    def snap(self, value, rounding=round):
        """The nearest drawn value inside the range, rounding as given."""
        steps = rounding((min(max(value, self.low), self.high) - self.low) / self.step)
        return round(min(self.low + steps * self.step, self.high), 6)


# The box that the refinement searches, so that its start lies inside
BOX = {
    "input_fingers": Range(80, 160, 8),
    "input_length": Range(0.35, 1.0, 0.05),
    "boost_fingers": Range(24, 96, 8),
    "boost_length": Range(0.15, 0.75, 0.05),
    "tail_fingers": Range(36, 52, 1),
    "split_tail_fingers": Range(8, 24, 1),
    "coupling_units": Range(3, 8, 1),
    "vcm_units": Range(6, 16, 1),
    "readout_x_fingers": Range(1, 4, 1),
    "readout_y_fingers": Range(2, 12, 1),
    "mirror_fingers": Range(2, 12, 1),
    "compensation_side": Range(8, 22, 0.5),
    "zero_resistor_length": Range(4, 30, 0.5),
    "bias_resistor_length": Range(2, 20, 0.5),
}

# Lengths on the tables' axes that the box allows
INPUT_LENGTHS = (0.35, 0.5, 0.75, 1.0)
BOOST_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75)


class SizingError(ValueError):
    pass


# Equations

def thermal(kelvin):
    """4kT in J."""
    return 4 * model.BOLTZMANN * kelvin


def reference_current(temperature):
    return model.REFERENCE_A * (temperature + 273.15) / model.REFERENCE_K


def rz_noise(kelvin, antenna_resistance, gain):
    """Rz's noise at the antenna, 4kT Ra / G, with Rz = G Ra (V^2/Hz)."""
    return thermal(kelvin) * antenna_resistance / gain


def closed_loop_gain(kelvin, antenna_resistance, budget, low=GAIN_RANGE[0], high=GAIN_RANGE[1]):
    """The least G whose Rz noise fits its budget (V^2/Hz), held within the gain range."""
    return min(max(thermal(kelvin) * antenna_resistance / budget, low), high)


def noise_gain(gain, input_capacitance, antenna, frequency):
    """From a voltage at the amplifier's input to the antenna, |1 + 1/G + Cin/Ca (1 + j w Ra Ca)|.

    Rz Cf = Ra Ca makes the antenna over the feedback 1/G below the antenna's inductive region.
    """
    resistance, _, capacitance = antenna
    omega = 2 * math.pi * frequency
    return abs(1 + 1 / gain + input_capacitance / capacitance * (1 + 1j * omega * resistance * capacitance))


def coupling(c_b, c_gate, c_gd, gain_x):
    """The part of in that reaches a boost gate through Cb, with Cgd seeing the swing of X."""
    return (c_b - c_gd * gain_x) / (c_b + c_gate + c_gd)


def vcm_follow(c_couple, c_v):
    """The part of in that vcm follows through the capacitance coupling it to the pairs."""
    return c_couple / (c_couple + c_v)


def vcm_capacitor(c_couple, follow):
    """Cv that lets vcm follow in by the given part."""
    return c_couple * (1 - follow) / follow


@dataclass(frozen=True)
class Bias:
    """One device at a gm/ID, as the tables give it per unit current and per unit width."""

    device: str
    length: float
    gm_id: float
    id_w: float
    noise_id: float
    gds_id: float
    cgg_w: float
    cgs_w: float
    cgd_w: float

    @property
    def gamma_4kt(self):
        """Drain noise over gm, the 4kT gamma of the textbook (A^2/Hz per S)."""
        return self.noise_id / self.gm_id

    def width(self, current):
        return current / self.id_w

    def gate(self, width):
        """The gate's capacitance less Cgd, with half of Cgs since the source follows (F)."""
        return width * (self.cgs_w / 2 + self.cgg_w - self.cgs_w - self.cgd_w)


def bias(table, gm_id=None, length=0.5, vds=PAIR_VDS, vsb=0.0, id_w=None):
    """A Bias from the table at a gm/ID, or at a current density where id_w is given."""
    noise_vds = max(vds, table.axes["noise_vds"][0])
    if id_w is not None:
        vgs = table.gate_voltage(id_w, length, vds, vsb)

        def read(name):
            return table.at_bias(name, vgs, length, noise_vds if name.startswith("sid") else vds, vsb)

        gm_id = read("gm_id")
    else:
        def read(name):
            return table.lookup(name, gm_id, length, noise_vds if name.startswith("sid") else vds, vsb)

        id_w = read("id_w")
    return Bias(table.device, length, gm_id, id_w, read("sid_1mhz") / id_w, read("gds_id"), read("cgg_w"),
                read("cgs_w"), read("cgd_w"))


def effective_gm(input_gm, boost_gm, k, follow):
    """The first stage's gm from in, the boost pair through its coupling, less what vcm follows."""
    return (1 - follow) * (input_gm + k * boost_gm)


def pair_noise(half_current, input_pair, boost_pair, k, follow):
    """Both pairs' noise at the amplifier's input (V^2/Hz). All four devices' drain noise reaches
    X less Y, over the first stage's gm."""
    drain = 2 * (input_pair.noise_id + boost_pair.noise_id) * half_current
    gm = effective_gm(input_pair.gm_id, boost_pair.gm_id, k, follow) * half_current
    return drain / gm ** 2


def pair_current(budget, input_pair, boost_pair, k, follow):
    """The current in each half that brings both pairs' noise down to the budget (A)."""
    gm_id = effective_gm(input_pair.gm_id, boost_pair.gm_id, k, follow)
    return 2 * (input_pair.noise_id + boost_pair.noise_id) / (gm_id ** 2 * budget)


def gain_bandwidth(gm, c_c, c_x):
    """Half the first stage's current reaches out through Cc at Y and half through the node at X."""
    return gm / (4 * math.pi) * (1 / c_c + 1 / c_x)


def compensation_capacitor(gm, gbw, c_x):
    inverse = 4 * math.pi * gbw / gm - 1 / c_x
    if inverse <= 0:
        raise SizingError(f"the node at X alone gives more than {gbw / 1e6:.0f} MHz of gain-bandwidth")
    return 1 / inverse


def band_edge(gbw, gain):
    """The upper band edge, where the loop with a feedback factor 1/(1 + G) crosses unity."""
    return gbw / (1 + gain)


def output_pole(g_m6, c_load, c_y, c_c):
    return g_m6 / (2 * math.pi * (c_load + c_y + c_y * c_load / c_c))


def output_transconductance(pole, c_load, c_y, c_c):
    """gm of M6 that puts the output pole at the given frequency."""
    return 2 * math.pi * pole * (c_load + c_y + c_y * c_load / c_c)


def nulling_resistor(g_m6, c_load, c_c):
    """Rc that puts the zero on the output pole, with Y's capacitance small beside Cc and the load."""
    return (1 + c_load / c_c) / g_m6


def gate_resistor_conductance(budget, kelvin, frequency, c_gate, boost_gm, gm):
    """The boost gates' bias conductance whose noise at the amplifier's input fits the budget.
    Each gate's resistor noise is shunted by Cb and the gate, so above the corner it falls as 1/f^2."""
    return budget * (2 * math.pi * frequency * c_gate) ** 2 * gm ** 2 / (2 * thermal(kelvin) * boost_gm ** 2)


# MIM units

def mim_density(kit=None):
    """The typical MIM capacitance per um2 and per um of perimeter, from the kit."""
    path = (Path(kit) if kit is not None else netlist.kit_folder()) / MIM_PARAMETERS
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    found = []
    for name in ("camimc", "cpmimc"):
        match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if match is None:
            raise SizingError(f"{path}: no {name}")
        found.append(float(match.group(1)))
    return tuple(found)


def mim(w, l, units, density):
    area, perimeter = density
    return units * (area * w * l + perimeter * 2 * (w + l))


def mim_side(capacitance, units, density):
    """The side of a square unit that gives the capacitance in that many units."""
    area, perimeter = density
    each = capacitance / units
    return (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * each)) / (2 * area)


# Sizing

@dataclass
class Group:
    name: str
    entry: str
    device: str
    gm_id: float
    length: float
    current: float
    fingers: int
    width: float


@dataclass
class Sizing:
    sizes: dict
    groups: list
    values: dict


def _finger(entry, name):
    if "nf" not in entry or "w" not in entry:
        raise SizingError(f"the landed sizes give {name} no w and nf")
    return entry["w"] / entry["nf"]


def _point(points, wanted):
    for at in points:
        if (at.corner, at.temperature) == wanted:
            return at
    raise SizingError(f"the specification has no point {wanted[0]} at {wanted[1]:g} C")


def _limit(bounds, figure, side):
    value = bounds.get(figure, (None, None))[0 if side == "min" else 1]
    if value is None:
        raise SizingError(f"the specification has no {side} limit on {figure}")
    return float(value)


@dataclass(frozen=True)
class Headroom:
    """One point's window for M1's source-gate voltage: the pfet tail sits between vdd and M1's
    source, a VSG above vcm, and M1 between its source and X, a gate voltage of the split tail up."""

    tables: dict
    vdd: float
    vcm: float
    tail_saturation: float
    split_length: float

    def margins(self, half_current, width, length, split_width):
        """The tail's and M1's drain voltages less their saturation voltages (V)."""
        pfet, nfet = self.tables[PFET], self.tables[NFET]
        vsb = INPUT_VSB
        for _ in range(3):
            vsg = pfet.gate_voltage(half_current / width, length, PAIR_VDS, vsb)
            vsb = min(max(tail_headroom(self.vdd, self.vcm, vsg), pfet.axes["vsb"][0]), pfet.axes["vsb"][-1])
        x = nfet.gate_voltage(half_current / split_width, self.split_length, SPLIT_TAIL_VDS)
        drain = self.vcm + vsg - x
        gm_id = pfet.at_bias("gm_id", vsg, length, min(max(drain, pfet.axes["vds"][1]), pfet.axes["vds"][-1]), vsb)
        return (tail_headroom(self.vdd, self.vcm, vsg) - self.tail_saturation,
                drain - saturation_voltage(gm_id, self.tables[PFET].kelvin))


def saturation_voltage(gm_id, kelvin):
    """V* = 2 ID/gm, and at least 4 kT/q, as the model counts saturation."""
    return max(2 / gm_id, 4 * model.BOLTZMANN * kelvin / model.CHARGE)


def tail_headroom(vdd, vcm, vsg):
    """The pfet tail's source-drain voltage, with M1's source a VSG above vcm."""
    return vdd - vcm - vsg


def pairs(input_table, boost_table, half_current, finger_p, finger_n, c_unit, kelvin, gain, antenna, second=0.0,
          headroom=(), split_width=None):
    """Every input and boost pair in the box at the half current, with its coupling units, as
    (noise at the antenna, details), the least noise first. Where headroom is given, only input pairs
    that leave M1 and then the tail saturated at every point given are kept, or those closest to it
    where none does."""
    inputs = []
    for length in INPUT_LENGTHS:
        if not BOX["input_length"].low <= length <= BOX["input_length"].high:
            continue
        for fingers in BOX["input_fingers"].values():
            width = finger_p * fingers
            try:
                found = bias(input_table, length=length, vsb=INPUT_VSB, id_w=half_current / width)
                input_table.gate_voltage(half_current / width / DENSITY_GUARD, length, GUARD_VDS, INPUT_VSB)
                margins = [point.margins(half_current, width, length, split_width) for point in headroom]
            except devices.TableError:
                continue
            inputs.append((int(fingers), found, min((tail for tail, _ in margins), default=0.0),
                           min((own for _, own in margins), default=0.0)))


    if inputs and headroom:
        # M1 carries the signal, so its saturation comes first and the tail's second.
        best = max(own for *_, own in inputs)
        inputs = [item for item in inputs if item[3] >= min(SATURATION_MARGIN, best - 0.01)]
        best = max(item[2] for item in inputs)
        inputs = [item for item in inputs if item[2] >= min(SATURATION_MARGIN, best - 0.01)]

    boosts = []
    for length in BOOST_LENGTHS:
        for fingers in BOX["boost_fingers"].values():
            width = finger_n * fingers
            try:
                boost_table.gate_voltage(half_current / width / DENSITY_GUARD, length, GUARD_VDS, BOOST_VSB)
                boosts.append((int(fingers), bias(boost_table, length=length, vsb=BOOST_VSB,
                                                  id_w=half_current / width)))
            except devices.TableError:
                continue
    if not inputs or not boosts:
        raise SizingError(f"no pair in the box carries {half_current * 1e6:.0f} uA within the tables")
    found = []
    for input_fingers, p, tail_margin, input_margin in inputs:
        w_p = finger_p * input_fingers
        for boost_fingers, n in boosts:
            w_n = finger_n * boost_fingers
            r_1 = 1 / ((p.gds_id + n.gds_id) * half_current)
            for units in BOX["coupling_units"].values():
                c_b = units * c_unit
                k = 0.9
                for _ in range(4):
                    gm = (p.gm_id + k * n.gm_id) * half_current
                    gain_x = gm / 2 * r_1
                    k = coupling(c_b, n.gate(w_n), n.cgd_w * w_n, gain_x)
                if k <= 0:
                    continue
                c_in = p.gate(w_p) + p.cgd_w * w_p * (1 + gain_x) + c_b * (1 - k)
                if c_in > INPUT_CAPACITANCE:
                    continue
                c_couple = (p.cgs_w * w_p + k * n.cgs_w * w_n) / 2
                density = pair_noise(half_current, p, n, k, VCM_FOLLOW)
                density += second / (effective_gm(p.gm_id, n.gm_id, k, VCM_FOLLOW) * half_current * r_1 / 2) ** 2
                referred = density * noise_gain(gain, c_in, antenna, 1e6) ** 2
                found.append((referred, dict(
                    input=p, boost=n, input_fingers=input_fingers, boost_fingers=boost_fingers,
                    coupling_units=int(units), k=k, c_in=c_in, c_couple=c_couple, r_1=r_1, gain_x=gain_x,
                    tail_margin=tail_margin, input_margin=input_margin,
                    gm=effective_gm(p.gm_id, n.gm_id, k, VCM_FOLLOW) * half_current)))
    if not found:
        raise SizingError(f"no pair in the box keeps the input capacitance under "
                          f"{INPUT_CAPACITANCE * 1e12:.1f} pF")
    found.sort(key=lambda item: item[0])
    return found


def size(tables, landed_path=netlist.DESIGN / "sizes.toml", limits=model.LIMITS, jobs=1,
         work=Path("build/spice/size"), kit=None):
    """The sizes that the equations set, in a copy of the landed sizes, with what set them."""
    landed = netlist.read_sizes(landed_path)
    model.check_sizes(landed)
    every = model.points(limits)
    bounds = model.limits(limits)
    noise_at, band_at = _point(every, NOISE_POINT), _point(every, BAND_POINT)
    antenna = tuple(float(noise_at.params[name]) for name in ("rant", "lant", "cant"))
    c_load = float(noise_at.params["cload"])
    noise_limit = min(_limit(bounds, "vn_1mhz_nv", "max"), _limit(bounds, "vn_10mhz_nv", "max")) * 1e-9
    band_limit = _limit(bounds, "f_high_mhz", "min") * 1e6
    supply_limit = _limit(bounds, "idd_ua", "max") * 1e-6
    at_points = {at: model.load_tables(tables, at) for at in every}
    density = mim_density(kit)

    # The landed sizes at every point give the kept bias network's currents and voltages.
    decks = {at: model.elements_deck(landed, at) for at in at_points}
    results = spice.run(list(decks.values()), jobs=jobs, work=work)
    parts = {at: model.read_elements(landed, results[deck.name]) for at, deck in decks.items()}
    landed_ops = {at: model.operating_point(landed, at_points[at], parts[at], at) for at in at_points}
    noise_tables, band_tables = at_points[noise_at], at_points[band_at]
    noise_parts, band_parts = parts[noise_at], parts[band_at]
    landed_op = landed_ops[noise_at]
    kelvin = noise_at.kelvin
    target = (NOISE_TARGET * noise_limit) ** 2
    values = {"noise target (nV/rtHz)": NOISE_TARGET * noise_limit * 1e9}

    # Closed-loop gain from Rz's share of the noise
    gain = closed_loop_gain(kelvin, antenna[0], RZ_SHARE * target)
    values["G"] = gain
    values["Rz noise at the antenna (nV/rtHz)"] = math.sqrt(rz_noise(kelvin, antenna[0], gain)) * 1e9

    # Supply, with the tail's current a finger and the kept bias network's from the landed operating point
    supply = SUPPLY_TARGET * supply_limit / REFERENCE_SPREAD
    tail_finger = landed_op.currents["tail"] / landed["mpt"]["nf"]
    kept = landed_op.idd - landed_op.currents["tail"] - landed_op.currents["m5"] - landed_op.currents["m8"]
    values["supply target (uA)"] = supply * 1e6

    # The X path through the mirror and the output pole near the crossover pull the band edge below
    # GBW/(1 + G). Both rules are therefore scaled by the model's reading of the landed sizes at the
    # band point: the band edge over the simple estimate, and the output pole over the band edge.
    landed_band = model.predict(landed, band_tables, band_parts, band_at)
    network = landed_band.network
    k = abs(network.first_stage(band_limit)[1])
    landed_edge = landed_band.figures["f_high_mhz"] * 1e6
    band_factor = landed_edge / band_edge(gain_bandwidth(network.g_mp + k * network.g_mn, network.c_c, network.c_x),
                                          antenna[2] / band_parts.capacitance["cf"])
    pole_ratio = output_pole(network.g_m6, c_load, network.c_y, network.c_c) / landed_edge
    values["band edge over GBW/(1 + G)"] = band_factor
    values["output pole over band edge"] = pole_ratio

    # G at the band point, whose capacitors are high
    cf = landed["cf"]
    band_gain = gain * mim(cf["w"], cf["l"], cf["m"], density) / band_parts.capacitance["cf"]
    crossover = BAND_TARGET * band_limit
    band_gbw = crossover * (1 + band_gain) / band_factor
    values["GBW target (MHz)"] = band_gbw / 1e6

    # The window is narrowest at the extreme temperatures, where vcm sits lowest and highest.
    low, high = min(at.temperature for at in every), max(at.temperature for at in every)
    headroom = [Headroom(at_points[at], at.vdd, landed_ops[at].voltages["vcm"], landed_ops[at].transistors["mpt"].vdsat,
                         landed["mnt"]["l"]) for at in every if at.temperature in (low, high)]
    finger = {name: _finger(landed[name], name) for name in ("m1", "mb", "mnt", "m5", "m6", "m8", "mpt")}
    c_unit = mim(landed["cb"]["w"], landed["cb"]["l"], 1, density)
    c_x, c_y = network.c_x, network.c_y
    n_table, p_table = noise_tables[NFET], noise_tables[PFET]
    m5 = bias(n_table, SECOND_STAGE_GM_ID, landed["m5"]["l"], SECOND_STAGE_VDS)
    m6 = bias(n_table, SECOND_STAGE_GM_ID, landed["m6"]["l"], SECOND_STAGE_VDS)
    m7 = bias(p_table, SECOND_STAGE_GM_ID, landed["m7"]["l"], SECOND_STAGE_VDS)
    m8 = bias(p_table, SECOND_STAGE_GM_ID, landed["m8"]["l"], SECOND_STAGE_VDS)
    split = bias(n_table, SPLIT_TAIL_GM_ID, landed["mnt"]["l"], SPLIT_TAIL_VDS)

    # Pairs, Cc and the second stage from the landed second stage's currents, until they settle
    i_5, i_8 = landed_op.currents["m5"], landed_op.currents["m8"]
    split_fingers = landed["mnt"]["nf"]
    for _ in range(4):
        half = (supply - kept - i_5 - i_8) / 2
        out_noise = (m6.noise_id + m8.noise_id) * i_8 + i_8 / i_5 * (m5.noise_id + m7.noise_id) * i_8
        candidates = pairs(p_table, n_table, half, finger["m1"], finger["mb"], c_unit, kelvin, gain, antenna,
                           out_noise / (m6.gm_id * i_8) ** 2, headroom, finger["mnt"] * split_fingers)
        chosen = candidates[0][1]
        c_c = compensation_capacitor(band_gm(band_tables, chosen, half, finger), band_gbw, c_x)
        g_m6 = output_transconductance(pole_ratio * crossover, c_load, c_y, c_c)
        i_8 = g_m6 / m6.gm_id
        split_fingers = int(BOX["split_tail_fingers"].snap(split.width(half) / finger["mnt"]))
        per_finger = half / split_fingers
        readout_x = int(BOX["readout_x_fingers"].snap(i_8 / (MIRROR_RATIO * per_finger), math.ceil))
        i_5 = per_finger * readout_x
    mirror_fingers = int(BOX["mirror_fingers"].snap(i_8 / i_5, math.ceil))
    readout_y = int(BOX["readout_y_fingers"].snap(readout_x * mirror_fingers))
    referral = noise_gain(gain, chosen["c_in"], antenna, 1e6) ** 2
    values["pairs and second stage at the antenna (nV/rtHz)"] = math.sqrt(candidates[0][0]) * 1e9
    values["half current for the noise (uA)"] = pair_current(
        ((1 - OTHER_SHARE) * target - rz_noise(kelvin, antenna[0], gain)) / referral, chosen["input"],
        chosen["boost"], chosen["k"], VCM_FOLLOW) * 1e6
    values["least estimated saturation margin of M1 (mV)"] = chosen["input_margin"] * 1e3
    values["least estimated saturation margin of Mpt (mV)"] = chosen["tail_margin"] * 1e3

    # Cv from vcm's follow, and the bias resistors from the boost gates' share of the noise
    cv_unit = mim(landed["cv"]["w"], landed["cv"]["l"], 1, density)
    cv_units = int(BOX["vcm_units"].snap(vcm_capacitor(chosen["c_couple"], VCM_FOLLOW) / cv_unit, math.ceil))
    boost_width = finger["mb"] * chosen["boost_fingers"]
    wanted = gate_resistor_conductance(GATE_RESISTOR_SHARE * target / referral, kelvin, 1e6,
                                       chosen["coupling_units"] * c_unit + chosen["boost"].gate(boost_width),
                                       chosen["boost"].gm_id * half, chosen["gm"])
    landed_conductance = noise_parts.bias(landed_op.voltages["vbn"])
    bias_length = BOX["bias_resistor_length"].snap(landed["pr"]["l"] * landed_conductance / wanted, math.ceil)

    sizes = {name: dict(entry) for name, entry in landed.items()}

    def fingers(name, count, length=None):
        sizes[name]["nf"] = int(count)
        sizes[name]["w"] = round(finger[name] * int(count), 6)
        if length is not None:
            sizes[name]["l"] = length

    fingers("m1", chosen["input_fingers"], chosen["input"].length)
    fingers("mb", chosen["boost_fingers"], chosen["boost"].length)
    fingers("mnt", split_fingers)
    fingers("m5", readout_x)
    fingers("m6", readout_y)
    fingers("m8", mirror_fingers)
    sizes["cb"]["m"] = chosen["coupling_units"]
    sizes["cv"]["m"] = cv_units
    sizes["pr"]["l"] = bias_length
    apply_gain(sizes, landed, gain, antenna[2], density)

    # The tail takes what the supply leaves, as the model's operating point of these sizes reads it
    tail = BOX["tail_fingers"].snap(2 * half / tail_finger, math.floor)
    fingers("mpt", tail)
    for _ in range(6):
        op = model.operating_point(sizes, noise_tables, noise_parts, noise_at)
        if op.idd <= supply or tail <= BOX["tail_fingers"].low:
            break
        tail = BOX["tail_fingers"].snap(tail - math.ceil((op.idd - supply) / tail_finger), math.floor)
        fingers("mpt", tail)
    values["supply at the noise point (uA)"] = op.idd * 1e6

    # Cc and Rc from the first stage's gm and M6's at the band point, as the model counts them
    band_network = model.network(model.operating_point(sizes, band_tables, band_parts, band_at), band_parts, band_at)
    k = abs(band_network.first_stage(band_limit)[1])
    c_c = compensation_capacitor(band_network.g_mp + k * band_network.g_mn, band_gbw, band_network.c_x)
    cc_side = BOX["compensation_side"].snap(mim_side(c_c, landed["cc"]["m"], density))
    sizes["cc"]["w"] = sizes["cc"]["l"] = cc_side
    c_c = mim(cc_side, cc_side, landed["cc"]["m"], density)
    r_c = nulling_resistor(band_network.g_m6, c_load, c_c)
    sizes["rc"]["l"] = BOX["zero_resistor_length"].snap(landed["rc"]["l"] * r_c / band_parts.resistance["rc"])
    edge = band_factor * band_edge(gain_bandwidth(band_network.g_mp + k * band_network.g_mn, c_c, band_network.c_x),
                                   band_gain)
    values.update({
        "noise by the equations, pairs, second stage and Rz (nV/rtHz)": math.sqrt(
            candidates[0][0] + rz_noise(kelvin, antenna[0], gain)) * 1e9,
        "band edge by the equations at the band point (MHz)": edge / 1e6,
        "coupling k": chosen["k"], "input capacitance (pF)": chosen["c_in"] * 1e12,
        "vcm follow": vcm_follow(chosen["c_couple"], cv_unit * cv_units),
        "Cc (pF)": c_c * 1e12, "Rc (kOhm)": r_c / 1e3, "gm of M6 (mS)": band_network.g_m6 * 1e3,
    })

    half = op.currents["tail"] / 2
    rows = [("input pair M1, M2", "m1", "m1", half), ("boost pair Mb1, Mb2", "mb", "mb1", half),
            ("tail Mpt", "mpt", "mpt", op.currents["tail"]), ("split tail Mta, Mtb", "mnt", "mta", half),
            ("read-out M5", "m5", "m5", op.currents["m5"]), ("output M6", "m6", "m6", op.currents["m8"]),
            ("mirror M8", "m8", "m8", op.currents["m8"])]
    groups = [Group(name, entry, model.SATURATED[instance], op_gm_id(op, instance), sizes[entry]["l"], current,
                    sizes[entry]["nf"], sizes[entry]["w"]) for name, entry, instance, current in rows]
    return Sizing(sizes, groups, values)


def band_gm(tables, chosen, half, finger):
    """The first stage's gm at the band point for the chosen pairs, as the model's network counts it."""
    p = bias(tables[PFET], length=chosen["input"].length, vsb=INPUT_VSB,
             id_w=half / (finger["m1"] * chosen["input_fingers"]))
    n = bias(tables[NFET], length=chosen["boost"].length, vsb=BOOST_VSB,
             id_w=half / (finger["mb"] * chosen["boost_fingers"]))
    return (p.gm_id + chosen["k"] * n.gm_id) * half


def op_gm_id(op, name):
    bias = op.transistors[name]
    return bias.gm / bias.id


def landed_gain(landed, antenna_capacitance, density):
    cf = landed["cf"]
    return antenna_capacitance / mim(cf["w"], cf["l"], cf["m"], density)


def apply_gain(sizes, landed, gain, antenna_capacitance, density):
    """Cf for the gain, with Rz, Cp's impedance and Mf's length scaled so that Rz Cf stays as landed."""
    cf = landed["cf"]
    if cf["w"] != cf["l"]:
        raise SizingError(f"cf is {cf['w']:g} by {cf['l']:g} um; the gain scales square units")
    ratio = gain / landed_gain(landed, antenna_capacitance, density)
    side = mim_side(mim(cf["w"], cf["l"], cf["m"], density) / ratio, cf["m"], density)
    sizes["cf"]["w"] = sizes["cf"]["l"] = round(side, 2)
    cp = landed["cp"]
    cp_side = mim_side(mim(cp["w"], cp["l"], cp["m"], density) / ratio, cp["m"], density)
    sizes["cp"]["w"] = sizes["cp"]["l"] = round(cp_side, 2)
    sizes["rz"]["l"] = round(landed["rz"]["l"] * ratio, 2)
    sizes["mf"]["l"] = round(landed["mf"]["l"] * ratio, 2)


# The sizes file

def sizes_text(sizes, landed_text, command):
    """The landed file's text with every size of the given ones written in, and a first line naming the
    command. Entries and keys keep the landed file's order, and a size it lacks is refused."""
    lines = landed_text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SizingError("the landed sizes file must begin with a comment line")
    lines[0] = f"# Written by `{command}`."
    text = "\n".join(lines) + "\n"
    for device, entry in sizes.items():
        for key, value in entry.items():
            pattern = re.compile(rf"(^\[{re.escape(device)}\]\n(?:\w+ = .*\n)*?){re.escape(key)} = .*\n", re.MULTILINE)
            shown = f'"{value}"' if isinstance(value, str) else repr(value)
            text, count = pattern.subn(lambda found: f"{found.group(1)}{key} = {shown}\n", text, count=1)
            if count != 1:
                raise SizingError(f"the landed sizes file has no line for {device}.{key}")
    if tomllib.loads(text) != sizes:
        raise SizingError("the written sizes do not read back as the sized ones")
    return text


def write(sizing, landed_path, out_path, command, template=netlist.DESIGN / "lna.spice.in", kit=None):
    """Writes the sizes file, refused unless the netlist writer accepts it."""
    landed_path, out_path = Path(landed_path), Path(out_path)
    try:
        landed_text = landed_path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{landed_path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    text = sizes_text(sizing.sizes, landed_text, command)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_suffix(".tmp")
    temporary.write_text(text)
    try:
        netlist.checked(temporary, template, kit)
    except netlist.SizesError:
        temporary.unlink()
        raise
    temporary.replace(out_path)
    return out_path


# Predictions at every point

@dataclass
class Worst:
    figure: str
    value: float
    point: str
    least: float = None
    most: float = None

    @property
    def margin(self):
        """The margin to the limit as a fraction of it; positive where the figure holds."""
        if self.least is not None:
            return (self.value - self.least) / abs(self.least)
        if self.most is not None:
            return (self.most - self.value) / abs(self.most)
        return None


def worst(predictions, bounds):
    """Each limited figure at the point where it lies closest to or furthest past its limit."""
    found = []
    for figure, (least, most) in bounds.items():
        seen = [(prediction.figures[figure], prediction.point.name) for prediction in predictions
                if figure in prediction.figures]
        if not seen:
            continue
        if least is not None:
            value, name = min(seen, key=lambda item: item[0])
        elif most is not None:
            value, name = max(seen, key=lambda item: item[0])
        else:
            continue
        found.append(Worst(figure, value, name, least, most))
    return found


def predict(sizes, tables, limits=model.LIMITS, jobs=1, work=Path("build/spice/size")):
    """The model's prediction at every point of the specification, with the saturation failures."""
    every = model.points(limits)
    decks = [model.elements_deck(sizes, at) for at in every]
    results = spice.run(decks, jobs=jobs, work=work)
    predictions, failures = [], []
    for deck, at in zip(decks, every):
        table = model.load_tables(tables, at)
        try:
            prediction = model.predict(sizes, table, model.read_elements(sizes, results[deck.name]), at)
        except (model.ModelError, devices.TableError) as error:
            # A device driven off the tables' edge is far from saturation; the point is reported
            # as failed with the model's reason.
            failures.append((model.failure_key(at, "model"), f"{at.name}: no operating point ({error})"))
            continue
        predictions.append(prediction)
        failures += model.saturation_failures(prediction)
    return predictions, failures


def report(sizing, predictions, failures, bounds, tables, out):
    lines = [f"tables {tables}", "", f"{'group':22s} {'device':14s} {'gm/ID':>6s} {'L um':>6s} {'I uA':>7s} "
                                     f"{'fingers':>7s} {'W um':>7s}"]
    for group in sizing.groups:
        lines.append(f"{group.name:22s} {group.device:14s} {group.gm_id:6.1f} {group.length:6.2f} "
                     f"{group.current * 1e6:7.1f} {group.fingers:7d} {group.width:7.1f}")
    lines.append("")
    lines.append(f"design values, noise and supply at {NOISE_POINT[0]} {NOISE_POINT[1]:g} C, band edge at "
                 f"{BAND_POINT[0]} {BAND_POINT[1]:g} C")
    for name, value in sizing.values.items():
        lines.append(f"  {name:62s} {value:.4g}")
    lines.append("")
    lines.append(f"{'figure':14s} {'worst':>9s} {'at':10s} {'limit':>12s} {'margin':>8s}")
    for item in worst(predictions, bounds):
        limit = f"at least {item.least:g}" if item.least is not None else f"at most {item.most:g}"
        lines.append(f"{item.figure:14s} {item.value:9.4g} {item.point:10s} {limit:>12s} {item.margin * 100:+7.1f}%")
    lines.append("")
    least = min((prediction.operating.saturation()[0] + (prediction.point.name,) for prediction in predictions),
                key=lambda item: item[1])
    lines.append(f"saturation at {len(predictions)} points: {len(failures)} short, least margin "
                 f"{least[0]} {least[1] * 1e3:.0f} mV at {least[2]}")
    for _, message in failures:
        lines.append(f"  {message}")
    lines.append(f"wrote {out}")
    return "\n".join(lines)
