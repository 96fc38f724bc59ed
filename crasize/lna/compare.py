"""Agreement of the LNA's model with ngspice.

The ac, noise and stb benches run on the sized schematic at one point, and the model predicts the
same figures there. Each figure's ratio, model over simulation, must lie within a factor of 2. A
.noise run with the per-device breakdown is grouped as the model groups its contributors, so that
the two rankings can be set side by side.
"""

import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crasize import devices, measure, spice
from crasize.lna import model, netlist

FACTOR = 2.0
BENCHES = netlist.ROOT / "benches" / "lna"
# ngspice's scale suffixes
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}

# Figures compared, with their names in the tables. The gain is compared as a linear ratio.
FIGURES = {
    "gain_mid_db": "gain at 3 MHz",
    "f_low_mhz": "lower band edge",
    "f_high_mhz": "upper band edge",
    "vn_1mhz_nv": "noise at 1 MHz",
    "vn_10mhz_nv": "noise at 10 MHz",
    "pm_deg": "phase margin",
}

# Instances of the netlist by the model's contributor that stands for them
GROUPS = {
    "input pair": ("xm1", "xm2"),
    "boost pair": ("xmb1", "xmb2"),
    "boost-gate bias resistors": ("xpa", "xpb"),
    "vcm": ("xpv",),
    "tails and bias mirrors": ("xmpt", "xmta", "xmtb", "xmn0", "xmn1", "xmp0"),
    "second stage": ("xm5", "xm6", "xm7", "xm8"),
    "Rz": ("xrz",),
    "Mf": ("xmf",),
}
OTHER = "other parts"

DEVICE_TOTAL = re.compile(r"onoise\.m\.xdut\.(?P<instance>[a-z0-9_]+)\.msky130_fd_pr__[a-z0-9_]+$")
RESISTOR_PART = re.compile(r"onoise_r\.xdut\.(?P<instance>[a-z0-9_]+)\.x0\.r(body|head)_(thermal|1overf)$")


class CompareError(ValueError):
    pass


@dataclass
class Row:
    figure: str
    model: float
    simulated: float
    ratio: float

    @property
    def within(self):
        return 1 / FACTOR <= self.ratio <= FACTOR


def ratio(figure, predicted, simulated):
    """Model over simulation; for a gain in dB, the ratio of the linear gains."""
    for what, value in (("model", predicted), ("simulation", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"{figure}: the {what} gives {value!r}, no finite number")
    if figure.endswith("_db"):
        return 10 ** ((predicted - simulated) / 20)
    if predicted <= 0 or simulated <= 0:
        raise CompareError(f"{figure}: a ratio needs positive figures, the model gives {predicted:g} "
                           f"and the simulation {simulated:g}")
    return predicted / simulated


def judge(predicted, simulated):
    """One row for each compared figure. A figure missing on either side is an error."""
    rows = []
    for figure in FIGURES:
        for what, figures in (("model", predicted), ("simulation", simulated)):
            if figure not in figures:
                raise CompareError(f"{figure}: the {what} gives no value")
        rows.append(Row(figure, predicted[figure], simulated[figure],
                        ratio(figure, predicted[figure], simulated[figure])))
    return rows


# Benches

def header(at, schematic, kit=devices.KIT):
    """What signoff puts before a bench: models, temperature, options, parameters, the cell."""
    lines = [*devices.models(at.process, at.res, at.cap, kit), f".temp {at.temperature:g}", *model.spice_options(),
             f".param vdd={at.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in at.params.items()]
    return lines + [f".include {Path(schematic).resolve()}"]


def bench_text(name, at, schematic, kit=devices.KIT):
    path = BENCHES / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CompareError(f"{path}: cannot read ({error.strerror})") from None
    # signoff runs a deck with ROOT set to the project's root, which is written in here instead.
    lines = [line.replace("$ROOT", str(netlist.ROOT)) for line in lines]
    return lines[:1] + header(at, schematic, kit) + lines[1:]


def spice_number(text):
    """A number as ngspice reads it, with its scale suffix and any letters after that."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         text.lower())
    if match is None:
        raise CompareError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def noise_sweep(lines):
    """The frequencies of the noise bench's sweep, from the noise line of its control section."""
    found = [words for words in map(str.split, lines) if words and words[0].lower() == "noise"]
    if len(found) != 1:
        raise CompareError(f"{BENCHES / 'noise.sp'}: {len(found)} noise lines, where the bench has one")
    words = found[0]
    if len(words) < 7 or words[3].lower() != "dec":
        raise CompareError(f"{BENCHES / 'noise.sp'}: '{' '.join(words)}' is no sweep by decades")
    try:
        per_decade = int(words[4])
    except ValueError:
        raise CompareError(f"{BENCHES / 'noise.sp'}: {words[4]!r} points a decade is no whole number") from None
    return model.bench_sweep(spice_number(words[5]), spice_number(words[6]), per_decade)


def breakdown_text(at, schematic, kit=devices.KIT):
    """The noise bench's circuit, run at the two spot frequencies with every device's part written."""
    lines = bench_text("noise", at, schematic, kit)
    circuit = lines[:next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")]
    spots = measure.NOISE_SPOTS_HZ
    return circuit + [
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(out) vant dec 1 {spots[0]:g} {spots[1]:g} 1",
        "setplot noise1",
        "wrdata breakdown.txt all",
        ".endc", ".end",
    ]


def decks(at, schematic, kit=devices.KIT):
    init = devices.spinit(kit)
    stb = ("frequency", "v(fb)", "v(fb)", "i(vprobe)", "i(vprobe)")
    texts = {name: bench_text(name, at, schematic, kit) for name in ("ac", "noise", "stb")}
    ac, noise, loop = len(model.AC_HZ), len(noise_sweep(texts["noise"])), len(model.STB_HZ)
    specification = {
        "ac": [spice.Output("ac.txt", ac, ("frequency", "v(out)", "v(out)", "v(ant)", "v(ant)"))],
        "noise": [spice.Output("noise.txt", noise, ("frequency", "inoise_spectrum"))],
        "stb": [spice.Output("stb_voltage.txt", loop, stb), spice.Output("stb_current.txt", loop, stb)],
    }
    found = [spice.Deck(name, "\n".join(texts[name]) + "\n", outputs, init) for name, outputs in specification.items()]
    found.append(spice.Deck("breakdown", "\n".join(breakdown_text(at, schematic, kit)) + "\n",
                            [spice.Output("breakdown.txt", len(measure.NOISE_SPOTS_HZ), named=True)], init))
    return found


def _vectors(data, output, deck):
    try:
        return measure.named_vectors(list(output.header), data)
    except (IndexError, ValueError) as error:
        raise CompareError(f"deck {deck}: {output.file}: {error}") from None


def simulated_figures(results, deck_list):
    """The compared figures from the benches' outputs, measured as signoff's benches measure them."""
    outputs = {deck.name: {output.file: output for output in deck.outputs} for deck in deck_list}

    def vectors(deck, file):
        if deck not in results or file not in results[deck]:
            raise CompareError(f"deck {deck}: no {file} in its results")
        return _vectors(results[deck][file], outputs[deck][file], deck)

    figures = {}
    try:
        ac = vectors("ac", "ac.txt")
        gain = measure.complex_vector(ac, "v(out)", "ac.txt") / measure.complex_vector(ac, "v(ant)", "ac.txt")
        figures["gain_mid_db"], low, high = measure.band(ac["scale"], gain, what="ac.txt")
        figures["f_low_mhz"], figures["f_high_mhz"] = low / 1e6, high / 1e6

        noise = vectors("noise", "noise.txt")
        at_1mhz, at_10mhz = measure.spot_noise(noise["scale"], measure.vector(noise, "inoise_spectrum", "noise.txt"),
                                               what="noise.txt")
        figures["vn_1mhz_nv"], figures["vn_10mhz_nv"] = at_1mhz * 1e9, at_10mhz * 1e9

        runs = []
        for file in ("stb_voltage.txt", "stb_current.txt"):
            stb = vectors("stb", file)
            runs.append((measure.complex_vector(stb, "v(fb)", file), measure.complex_vector(stb, "i(vprobe)", file)))
        figures["pm_deg"], crossover, _ = measure.stability(stb["scale"], measure.tian_loop_gain(*runs),
                                                            what="stb")
        figures["fc_mhz"] = crossover / 1e6
    except measure.MeasureError as error:
        raise CompareError(str(error)) from None
    return figures


def shares(columns):
    """Each group's share of the output noise power at the spot frequencies, from breakdown.txt.

    Every device's total and every resistor's parts are grouped. The groups must add up to the
    output noise within 2%, so that a part the names don't match can't go missing.
    """
    if "onoise_spectrum" not in columns:
        raise CompareError("breakdown.txt: no onoise_spectrum")
    total = np.asarray(columns["onoise_spectrum"]) ** 2
    groups = {name: np.zeros_like(total) for name in (*GROUPS, OTHER)}
    by_instance = {instance: group for group, instances in GROUPS.items() for instance in instances}
    for name, values in columns.items():
        match = DEVICE_TOTAL.match(name) or RESISTOR_PART.match(name)
        if match is None:
            continue
        instance = re.sub(r"_[0-9]+$", "", match.group("instance"))
        groups[by_instance.get(instance, OTHER)] += np.asarray(values) ** 2
    summed = sum(groups.values())
    if np.any(total <= 0) or np.any(np.abs(summed / total - 1) > 0.02):
        raise CompareError(f"breakdown.txt: the parts add up to {summed / total} of the output noise power")
    return {name: tuple(float(value) for value in values / total) for name, values in groups.items()}


# The comparison

@dataclass
class Comparison:
    at: model.Point
    rows: list
    prediction: model.Prediction
    simulated: dict
    simulated_shares: dict
    sizes_digest: str
    ngspice: str

    @property
    def passed(self):
        return all(row.within for row in self.rows)


def compare(tables_folder, schematic, sizes_path=netlist.DESIGN / "sizes.toml", corner="tt", temperature=27,
            jobs=None, work=Path("build/spice/compare"), kit=devices.KIT):
    at = model.point(corner, temperature)
    data, sizes, written = netlist.checked(sizes_path)
    if not Path(schematic).is_file():
        raise CompareError(f"{schematic}: no netlist; make netlist writes it")

    # The model reads the sizes and ngspice the netlist, so both must be the same design.
    try:
        given = Path(schematic).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{schematic}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    if given != written:
        raise CompareError(f"{schematic}: not the netlist written from {sizes_path}; "
                           f"crasize netlist lna --sizes {sizes_path} writes it")
    deck_list = decks(at, schematic, kit) + [model.elements_deck(sizes, at, kit)]
    results = spice.run(deck_list, jobs=jobs, work=work)
    parts = model.read_elements(sizes, results[deck_list[-1].name])
    prediction = model.predict(sizes, model.load_tables(tables_folder, at), parts, at)
    simulated = simulated_figures(results, deck_list)
    found = shares(results["breakdown"]["breakdown.txt"])
    digest = hashlib.sha256(data).hexdigest()[:12]
    return Comparison(at, judge(prediction.figures, simulated), prediction, simulated, found, digest,
                      spice.version())


def _number(value):
    return f"{value:.4g}"


def report(comparison):
    """The comparison as text for the terminal."""
    lines = [f"LNA model against ngspice at {comparison.at.name}, schematic, sizes {comparison.sizes_digest}"]
    lines.append(f"{'figure':16s} {'model':>10s} {'ngspice':>10s} {'ratio':>7s}")
    for row in comparison.rows:
        verdict = "" if row.within else f"  outside a factor of {FACTOR:g}"
        lines.append(f"{row.figure:16s} {_number(row.model):>10s} {_number(row.simulated):>10s} "
                     f"{row.ratio:7.3f}{verdict}")
    margins = comparison.prediction.operating.saturation()
    name, least = margins[0]
    lines.append(f"least saturation margin in the model: {name} {least * 1e3:.0f} mV")
    lines.append("noise shares at 1 MHz and 10 MHz, model and ngspice:")
    for group in (*GROUPS, OTHER):
        modelled = comparison.prediction.contributors.get(group, (0.0, 0.0))
        found = comparison.simulated_shares[group]
        lines.append(f"  {group:28s} {modelled[0]:6.1%} {found[0]:6.1%}   {modelled[1]:6.1%} {found[1]:6.1%}")
    return "\n".join(lines)


def _ranks(shares_by_group, spot):
    ordered = sorted(shares_by_group, key=lambda group: -shares_by_group[group][spot])
    return {group: index + 1 for index, group in enumerate(ordered)}


def document(comparison, command):
    """doc/agreement.md, generated."""
    at = comparison.at
    lines = [
        "# Agreement of the model with ngspice",
        "",
        f"This file is generated by `{command}`, which writes it whole. It compares the LNA model of "
        f"`crasize/lna/model.py` with ngspice ({comparison.ngspice}) on the schematic netlist at {at.corner} and "
        f"{at.temperature:g} C, for the sizes file whose SHA-256 begins {comparison.sizes_digest}. Each ratio is the "
        f"model's figure over the simulated one, the gain's as a ratio of linear gains, and must lie within a factor "
        f"of {FACTOR:g}.",
        "",
        "## Figures",
        "",
        "| Figure | Model | ngspice | Ratio | Within a factor of 2 |",
        "|---|---|---|---|---|",
    ]
    for row in comparison.rows:
        lines.append(f"| {FIGURES[row.figure]} (`{row.figure}`) | {_number(row.model)} | {_number(row.simulated)} | "
                     f"{row.ratio:.3f} | {'yes' if row.within else 'no'} |")
    predicted, simulated = comparison.prediction.figures, comparison.simulated
    lines += [
        "",
        f"The model puts the loop's crossover at {predicted['fc_mhz']:.1f} MHz, and the stb bench at "
        f"{simulated['fc_mhz']:.1f} MHz. The model draws {predicted['idd_ua']:.1f} uA from the supply.",
        "",
        "## Noise contributors",
        "",
        "Shares of the input-referred noise power. The ngspice shares are each device's part of a .noise run, grouped "
        "by the model's contributors, with every part that the model leaves out under other parts.",
        "",
        "| Contributor | Model 1 MHz | ngspice 1 MHz | Model 10 MHz | ngspice 10 MHz |",
        "|---|---|---|---|---|",
    ]
    modelled = {group: comparison.prediction.contributors.get(group, (0.0, 0.0)) for group in (*GROUPS, OTHER)}
    for group in (*GROUPS, OTHER):
        found = comparison.simulated_shares[group]
        lines.append(f"| {group} | {modelled[group][0]:.1%} | {found[0]:.1%} | {modelled[group][1]:.1%} | "
                     f"{found[1]:.1%} |")
    differing = []
    for spot, label in enumerate(("1 MHz", "10 MHz")):
        model_ranks, found_ranks = _ranks(modelled, spot), _ranks(comparison.simulated_shares, spot)
        moved = [group for group in (*GROUPS, OTHER) if model_ranks[group] != found_ranks[group]]
        if moved:
            differing.append(f"At {label} the ranks differ for " + ", ".join(
                f"{group} ({model_ranks[group]} in the model, {found_ranks[group]} in ngspice)" for group in moved) + ".")
        else:
            differing.append(f"At {label} the model ranks every contributor as ngspice does.")
    lines += ["", *differing, ""]
    return "\n".join(lines)
