"""Refinement of the LNA's sizes by batch ngspice.

Each candidate's schematic runs the sign-off benches at a few points of the specification, and its
score is the least normalised margin over the binding rows and the reference and wiring rows, each
figure first moved by the difference that extraction made at the last sign-off. SciPy's Nelder-Mead
or Optuna's TPE or CMA-ES searches a box of sizes snapped to what the layout generator draws. Every
evaluation is logged, and one that fails scores as the worst margin.
"""

import csv
import fnmatch
import itertools
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from crasize import devices, measure, spice
from crasize.lna import compare, model, netlist, sizing

POINTS = netlist.DESIGN / "refine.toml"
OPTIMIZERS = ("nelder-mead", "tpe", "cmaes")

# A failed evaluation scores as a margin of -1000%, below anything a working candidate reads.
WORST = -10.0
# A held row below its limit takes the score below every candidate that holds them all.
HELD_PENALTY = 1.0
# Rows of the project's configuration that the refinement judges and holds
OWN_ROWS = ("iref_*", "wiring_*")
# The architecture's six refinement points
POINT_COUNT = 6


class RefineError(ValueError):
    pass


# Rows

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float = None
    most: float = None
    corners: tuple = None
    temperatures: tuple = ()
    settings: tuple = ((),)
    own: bool = False

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"


def margin(value, least=None, most=None):
    """A figure's margin to its limits, as a fraction of the limit; the lesser of the two where both are set."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise RefineError(f"{value!r} is no finite figure")
    margins = []
    if least is not None:
        margins.append((value - least) / abs(least))
    if most is not None:
        margins.append((most - value) / abs(most))
    if not margins:
        raise RefineError("a row without a limit has no margin")
    return min(margins)


def _row(entry, where, own):
    try:
        name, figure = entry["name"], entry["figure"]
    except KeyError as error:
        raise RefineError(f"{where}: a row has no {error}") from None
    bench, _, figure_name = figure.partition(".")
    if not figure_name:
        raise RefineError(f"{where}: row {name}: figure {figure!r} is not BENCH.NAME")
    least, most = entry.get("min"), entry.get("max")
    for value in (least, most):
        if value is not None and (not isinstance(value, (int, float)) or isinstance(value, bool)
                                  or not math.isfinite(value) or value == 0):
            raise RefineError(f"{where}: row {name}: limit {value!r} is no finite number other than zero")
    if least is None and most is None:
        raise RefineError(f"{where}: row {name} has no limit")
    at = dict(entry.get("at", {}))
    temperatures = at.pop("temp", None)
    if not temperatures:
        raise RefineError(f"{where}: row {name} names no temperatures")
    temperatures = tuple(float(value) for value in (temperatures if isinstance(temperatures, list) else [temperatures]))
    lists = [[(key, value) for value in (values if isinstance(values, list) else [values])]
             for key, values in sorted(at.items())]
    corners = entry.get("corners")
    return Row(name, bench, figure_name, least, most, tuple(corners) if corners else None, temperatures,
               tuple(tuple(combination) for combination in itertools.product(*lists)), own)


def read_rows(limits=model.LIMITS, configuration=model.CONFIGURATION):
    """The binding rows of the specification, then the project's reference and wiring rows."""
    found = []
    for path, own in ((limits, False), (configuration, True)):
        path, data = _toml(path)
        for entry in data.get("spec", []):
            if own and not any(fnmatch.fnmatchcase(entry.get("name", ""), pattern) for pattern in OWN_ROWS):
                continue
            if not own and (entry.get("stretch") or entry.get("samples")):
                continue
            found.append(_row(entry, path, own))
    if not any(not row.own for row in found):
        raise RefineError(f"{limits}: no binding rows")
    return found


def _toml(path):
    path = Path(path)
    try:
        return path, tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RefineError(f"{path}: {getattr(error, 'strerror', None) or error}") from None


# Points and extraction allowances

@dataclass
class Plan:
    points: list
    allowance: dict
    source: str = ""
    met: list = field(default_factory=list)


def read_plan(path=POINTS, limits=model.LIMITS):
    path, data = _toml(path)
    every = {(at.corner, at.temperature): at for at in model.points(limits)}
    points = []
    for entry in data.get("point", []):
        try:
            key = (entry["corner"], float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise RefineError(f"{path}: a point needs a corner and a temp") from None
        if key not in every:
            raise RefineError(f"{path}: {key[0]} at {key[1]:g} C is no point of the specification")
        if every[key] in points:
            raise RefineError(f"{path}: {key[0]} at {key[1]:g} C is listed twice")
        points.append(every[key])
    if not points:
        raise RefineError(f"{path}: no points")
    allowance = data.get("allowance", {})
    for key, value in allowance.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RefineError(f"{path}: allowance {key} = {value!r} is no finite number")
    met = data.get("met", [])
    if not isinstance(met, list) or not all(isinstance(name, str) for name in met):
        raise RefineError(f"{path}: met must be a list of row names")
    return Plan(points, dict(allowance), data.get("source", ""), met)


def settings(row, points):
    """The points and parameters at which a row is judged in the refinement."""
    found = [(at, combination) for at in points
             if (row.corners is None or at.corner in row.corners) and at.temperature in row.temperatures
             for combination in row.settings]
    if not found:
        raise RefineError(f"row {row.name} bears on none of the refinement's points")
    return found


# Score

@dataclass
class Score:
    value: float
    least: str = ""
    margins: dict = field(default_factory=dict)
    failure: str = ""


def score(rows, points, results, allowance, held):
    """The least normalised margin over the rows, with each figure moved by its allowance.

    results maps (bench, corner, temperature, parameters) to the bench's figures, or to the error
    of a run that failed. A held row below its limit puts the score below every candidate that holds
    them all, at its margin less HELD_PENALTY. A run that failed or a figure missing scores WORST.
    """
    margins = {}
    for row in rows:
        if row.key not in allowance:
            raise RefineError(f"row {row.name}: no extraction allowance for {row.key}")
        found = []
        for at, combination in settings(row, points):
            figures = results.get((row.bench, at.corner, at.temperature, combination))
            where = f"{row.bench} at {at.name}" + "".join(f", {key} {value:g}" for key, value in combination)
            if figures is None:
                return Score(WORST, row.name, failure=f"{where}: no result")
            if isinstance(figures, Exception):
                return Score(WORST, row.name, failure=f"{where}: {figures}")
            value = figures.get(row.figure)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                return Score(WORST, row.name, failure=f"{where}: {row.figure} is {value!r}")
            found.append(margin(value + allowance[row.key], row.least, row.most))
        margins[row.name] = max(min(found), WORST)
    least = min(margins, key=lambda name: margins[name])
    short = [name for name in held if margins.get(name, 0.0) < 0]
    if short:
        worst = min(short, key=lambda name: margins[name])
        return Score(max(margins[worst] - HELD_PENALTY, WORST), worst, margins)
    return Score(margins[least], least, margins)


def held_rows(rows, met):
    """The binding rows that the last sign-off met, and the reference and wiring rows that judge
    the figure of one of them."""
    kept = {row.key for row in rows if not row.own and row.name in met}
    return [row.name for row in rows if row.name in met or (row.own and row.key in kept)]


# Knobs

@dataclass(frozen=True)
class Knob:
    name: str
    entry: str
    kind: str
    low: float
    high: float
    step: float

    def value(self, unit):
        unit = min(max(float(unit), 0.0), 1.0)
        steps = round(unit * (self.high - self.low) / self.step)
        return round(self.low + steps * self.step, 6)

    def unit(self, value):
        return min(max((value - self.low) / (self.high - self.low), 0.0), 1.0)


# Every size that the noise study moved. Fingers keep the start's finger width, and the pairs'
# fingers go in eights, as their ABBA/BAAB arrays are drawn.
KNOBS = (
    Knob("input_fingers", "m1", "fingers", 80, 160, 8),
    Knob("input_length", "m1", "l", 0.35, 1.0, 0.05),
    Knob("boost_fingers", "mb", "fingers", 24, 96, 8),
    Knob("boost_length", "mb", "l", 0.15, 0.75, 0.05),
    Knob("tail_fingers", "mpt", "fingers", 36, 52, 1),
    Knob("split_tail_fingers", "mnt", "fingers", 8, 24, 1),
    Knob("boost_coupling_units", "cb", "m", 3, 8, 1),
    Knob("vcm_filter_units", "cv", "m", 6, 16, 1),
    Knob("readout_x_fingers", "m5", "fingers", 1, 4, 1),
    Knob("readout_y_fingers", "m6", "fingers", 2, 12, 1),
    Knob("mirror_fingers", "m8", "fingers", 2, 12, 1),
    Knob("compensation_side", "cc", "side", 8, 22, 0.5),
    Knob("zero_resistor_length", "rc", "l", 4, 30, 0.5),
    # Longer bias resistors conduct less at -40 C than the extracted junctions on vcm leak, and
    # vcm then never settles after start-up. At 9.5 um it ended 14.6 mV off at sf and -40 C.
    Knob("bias_resistor_length", "pr", "l", 2, 5, 0.5),
    Knob("gain", "cf", "gain", 14, 16, 0.1),
)


def gain(sizes, antenna, density):
    """The closed-loop gain G as the antenna's capacitance over Cf, both typical."""
    cf = sizes["cf"]
    if cf["w"] != cf["l"]:
        raise RefineError(f"cf is {cf['w']:g} by {cf['l']:g} um; the gain knob scales square units")
    return sizing.landed_gain(sizes, antenna, density)


def start_values(start, antenna, density):
    values = {}
    for knob in KNOBS:
        entry = start[knob.entry]
        values[knob.name] = {
            "fingers": lambda: entry["nf"],
            "l": lambda: entry["l"],
            "m": lambda: entry["m"],
            "side": lambda: entry["w"],
            "gain": lambda: gain(start, antenna, density),
        }[knob.kind]()
    return values


def apply(start, values, antenna, density):
    """The start's sizes with each knob at its value. G scales Cf down and Rz, Cp's
    impedance and Mf's length up together, so that Rz Cf stays as in the start."""
    sizes = {device: dict(entry) for device, entry in start.items()}
    for knob in KNOBS:
        value, entry, first = values[knob.name], sizes[knob.entry], start[knob.entry]
        if knob.kind == "fingers":
            entry["nf"] = int(value)
            entry["w"] = round(first["w"] / first["nf"] * int(value), 6)
        elif knob.kind == "m":
            entry["m"] = int(value)
        elif knob.kind == "side":
            entry["w"] = entry["l"] = value
        elif knob.kind == "l":
            entry["l"] = value
        elif knob.kind == "gain":
            gain(start, antenna, density)
            sizing.apply_gain(sizes, start, value, antenna, density)
    return sizes


def render(template, sizes, command):
    """The template's text with each size replaced, and a first line naming the command."""
    try:
        return sizing.sizes_text(sizes, template, command)
    except sizing.SizingError as error:
        raise RefineError(f"the start's sizes: {error}") from None


# Decks

def deck_text(bench, at, combination, schematic, kit=devices.KIT):
    """The bench as signoff runs it, with the setting's parameters again after the deck's own."""
    lines = compare.bench_text(bench, at, schematic, kit)
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    extra = [f".param {key}={value:g}" for key, value in combination]
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def needed(rows, points):
    """Each (bench, point, parameters) that some row reads, once, in row order."""
    found = {}
    for row in rows:
        for at, combination in settings(row, points):
            found.setdefault((row.bench, at.corner, at.temperature, combination), at)
    return found


def _measured(bench):
    def read(deck, folder, outputs):
        try:
            return measure.BENCHES[bench](folder)
        except measure.MeasureError as error:
            return RefineError(str(error))
    return read


# The search

@dataclass
class Problem:
    rows: list
    plan: Plan
    start: dict
    template: str
    antenna: float
    density: tuple
    held: list = field(default_factory=list)


@dataclass
class Evaluation:
    index: int
    values: dict
    score: Score
    repeat_of: int = None


class Search:
    """Evaluations of candidates in batches, each logged, with the best kept."""

    def __init__(self, problem, work, log=None, jobs=None, progress=None):
        self.problem = problem
        self.work = Path(work)
        self.jobs = jobs
        self.progress = progress
        self.evaluations = []
        self.simulated = 0
        self.cache = {}
        self.log = Path(log) if log else None
        if self.log:
            self.log.parent.mkdir(parents=True, exist_ok=True)
            names = [row.name for row in problem.rows]
            with self.log.open("w", newline="") as stream:
                csv.writer(stream).writerow(["evaluation", "batch", "repeat_of", "score", "least", "failure",
                                             *[knob.name for knob in KNOBS], *names])

    @property
    def best(self):
        return max(self.evaluations, key=lambda evaluation: evaluation.score.value) if self.evaluations else None

    def values(self, units):
        return {knob.name: knob.value(unit) for knob, unit in zip(KNOBS, units)}

    def evaluate(self, batch_values, batch=0):
        """Scores of a batch of candidates, each given as {knob: value}."""
        fresh = []
        for values in batch_values:
            key = tuple(values[knob.name] for knob in KNOBS)
            if key not in self.cache and key not in [tuple(item[knob.name] for knob in KNOBS) for item in fresh]:
                fresh.append(values)
        scores = self._run(fresh, batch) if fresh else {}
        found = []
        for values in batch_values:
            key = tuple(values[knob.name] for knob in KNOBS)
            if key in scores:
                evaluation = Evaluation(len(self.evaluations), values, scores.pop(key))
                self.cache[key] = evaluation.index
            else:
                first = self.evaluations[self.cache[key]]
                evaluation = Evaluation(len(self.evaluations), values, first.score, first.index)
            self.evaluations.append(evaluation)
            self._write(evaluation, batch)
            found.append(evaluation.score)
            if self.progress:
                self.progress(evaluation, self.best, batch)
        return found

    def _run(self, candidates, batch):
        problem = self.problem
        decks, owners, failed = [], {}, {}
        for number, values in enumerate(candidates):
            key = tuple(values[knob.name] for knob in KNOBS)
            folder = self.work / "candidates" / f"candidate{number}"
            folder.mkdir(parents=True, exist_ok=True)
            sizes_path, schematic = folder / "sizes.toml", folder / "lna.spice"
            try:
                sizes = apply(problem.start, values, problem.antenna, problem.density)
                sizes_path.write_text(render(problem.template, sizes, "crasize refine lna"))
                netlist.write(sizes_path, out_path=schematic)
            except (RefineError, netlist.SizesError) as error:
                failed[key] = Score(WORST, failure=str(error))
                continue
            for (bench, corner, temperature, combination), at in needed(problem.rows, problem.plan.points).items():
                name = f"c{number}_{bench}_{corner}_{temperature:g}" + "".join(
                    f"_{parameter}_{value:g}" for parameter, value in combination)
                decks.append(spice.Deck(name, deck_text(bench, at, combination, schematic), [], devices.spinit()))
                owners[name] = (key, (bench, corner, temperature, combination))

        results = {key: {} for key in (tuple(values[knob.name] for knob in KNOBS) for values in candidates)}
        if decks:
            reader = {deck.name: _measured(owners[deck.name][1][0]) for deck in decks}
            for deck, result in spice.each(decks, jobs=self.jobs, work=self.work / "runs", keep_going=True,
                                           after=lambda deck, folder, outputs: reader[deck.name](deck, folder, outputs)):
                key, setting = owners[deck.name]
                results[key][setting] = result
            self.simulated += len(candidates) - len(failed)
        scores = {}
        for key, found in results.items():
            scores[key] = failed.get(key) or score(problem.rows, problem.plan.points, found, problem.plan.allowance,
                                                   problem.held)
        return scores

    def _write(self, evaluation, batch):
        if not self.log:
            return
        margins = evaluation.score.margins
        with self.log.open("a", newline="") as stream:
            csv.writer(stream).writerow([
                evaluation.index, batch, "" if evaluation.repeat_of is None else evaluation.repeat_of,
                f"{evaluation.score.value:.6g}", evaluation.score.least, evaluation.score.failure,
                *[evaluation.values[knob.name] for knob in KNOBS],
                *[f"{margins[row.name]:.6g}" if row.name in margins else "" for row in self.problem.rows]])


def problem(start_path=netlist.DESIGN / "sizes.toml", points_path=POINTS, limits=model.LIMITS,
            configuration=model.CONFIGURATION):
    data, start, _ = netlist.checked(start_path)
    rows = read_rows(limits, configuration)
    plan = read_plan(points_path, limits)
    antenna = plan.points[0].params.get("cant")
    if not isinstance(antenna, (int, float)) or antenna <= 0:
        raise RefineError(f"{limits}: the corners give no antenna capacitance cant")
    unknown = [name for name in plan.met if name not in [row.name for row in rows if not row.own]]
    if unknown:
        raise RefineError(f"{points_path}: met names {', '.join(unknown)}, which is no binding row")
    for row in rows:
        settings(row, plan.points)
        if row.key not in plan.allowance:
            raise RefineError(f"{points_path}: no extraction allowance for {row.key}, which row {row.name} reads")
    return Problem(rows, plan, start, data.decode("utf-8"), antenna, sizing.mim_density(), held_rows(rows, plan.met))


def refine(problem, optimizer, evaluations, seed, work, log=None, jobs=None, batch=4, progress=None,
           from_start=True):
    """Runs the search to its evaluation count and returns it. The start is evaluated first, or
    under TPE and CMA-ES, without from_start, a random candidate."""
    if optimizer not in OPTIMIZERS:
        raise RefineError(f"optimizer {optimizer!r} is none of {', '.join(OPTIMIZERS)}")
    if optimizer == "nelder-mead" and not from_start:
        raise RefineError("Nelder-Mead needs the start")
    if evaluations < 2:
        raise RefineError(f"{evaluations} evaluations: the start and at least one more are needed")
    search = Search(problem, work, log, jobs, progress)
    first = start_values(problem.start, problem.antenna, problem.density)
    snapped = {knob.name: knob.value(knob.unit(first[knob.name])) for knob in KNOBS}
    if from_start:
        start = search.evaluate([snapped])[0]
        if start.failure:
            raise RefineError(f"the start fails: {start.failure}")
    left = evaluations - len(search.evaluations)
    units = [knob.unit(snapped[knob.name]) for knob in KNOBS]
    if optimizer == "nelder-mead":
        _nelder_mead(search, units, left)
    else:
        _optuna(search, optimizer, units if from_start else None, left, seed, batch)
    return search


def _nelder_mead(search, units, count):
    import numpy as np
    from scipy.optimize import minimize

    # Steps of a sixth of each range, so that the first simplex spans several grid steps of every knob
    simplex = [list(units)]
    for index in range(len(units)):
        vertex = list(units)
        vertex[index] += 1 / 6 if units[index] <= 5 / 6 else -1 / 6
        simplex.append(vertex)
    limit = len(search.evaluations) + count

    # SciPy may call once more than maxfev, which would exceed the count.
    def cost(x):
        if len(search.evaluations) >= limit:
            return -WORST
        return -search.evaluate([search.values(np.clip(x, 0, 1))], len(search.evaluations))[0].value

    minimize(cost, units, method="Nelder-Mead",
             options={"maxfev": count, "maxiter": count, "initial_simplex": simplex, "xatol": 0, "fatol": 0})


def _optuna(search, optimizer, units, count, seed, batch):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if optimizer == "tpe":
        sampler = optuna.samplers.TPESampler(seed=seed)
    else:
        start = {knob.name: unit for knob, unit in zip(KNOBS, units)} if units else None
        sampler = optuna.samplers.CmaEsSampler(x0=start, sigma0=1 / 6, seed=seed)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    if units and optimizer == "tpe":
        study.enqueue_trial({knob.name: unit for knob, unit in zip(KNOBS, units)})
    number = 0
    while count > 0:
        size = min(batch, count)
        trials = [study.ask() for _ in range(size)]
        batch_units = [[trial.suggest_float(knob.name, 0.0, 1.0) for knob in KNOBS] for trial in trials]
        number += 1
        for trial, found in zip(trials, search.evaluate([search.values(each) for each in batch_units], number)):
            study.tell(trial, found.value)
        count -= size


def report(search):
    """The start beside the best candidate, row by row, as text for the terminal."""
    first, best = search.evaluations[0], search.best
    failed = sum(1 for evaluation in search.evaluations if evaluation.score.failure and evaluation.repeat_of is None)
    lines = [f"{len(search.evaluations)} evaluations, {search.simulated} simulated, {failed} failed",
             f"start: score {first.score.value:+.4f} ({first.score.least}); best: evaluation {best.index}, "
             f"score {best.score.value:+.4f} ({best.score.least})",
             f"{'row':24s} {'start':>8s} {'best':>8s}  held"]
    for row in search.problem.rows:
        start, found = first.score.margins.get(row.name), best.score.margins.get(row.name)
        shown = [f"{value:+8.2%}" if value is not None else f"{'-':>8s}" for value in (start, found)]
        lines.append(f"{row.name:24s} {shown[0]} {shown[1]}  {'yes' if row.name in search.problem.held else ''}")
    changed = [f"{knob.name} {first.values[knob.name]:g} to {best.values[knob.name]:g}" for knob in KNOBS
               if first.values[knob.name] != best.values[knob.name]]
    lines.append("changed: " + (", ".join(changed) if changed else "nothing"))
    return "\n".join(lines)


def sizes_text(search, command):
    problem = search.problem
    return render(problem.template, apply(problem.start, search.best.values, problem.antenna, problem.density),
                  command)


# Rewriting the points from a sign-off report

@dataclass(frozen=True)
class Reading:
    row: str
    corner: str
    temperature: float
    value: float
    margin: float
    combination: tuple = ()


def parse_where(text):
    """A figure's place as signoff writes it, "fs temp=120" or "ss temp=-40 cwire=5e-14"."""
    words = text.split()
    if not words or "=" in words[0]:
        raise RefineError(f"{text!r} names no corner")
    found = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        try:
            found[key] = float(value)
        except ValueError:
            raise RefineError(f"{text!r}: {word!r} is no NAME=NUMBER") from None
        if not equals or not key:
            raise RefineError(f"{text!r}: {word!r} is no NAME=NUMBER")
    if "temp" not in found:
        raise RefineError(f"{text!r} names no temperature")
    temperature = found.pop("temp")
    return words[0], temperature, tuple(sorted(found.items()))


def readings(items, rows, unmeasured=()):
    """The extracted figures of the rows, from (row, where, value, netlist) of a sign-off, where
    signoff names the extracted netlist "layout"."""
    by_name = {row.name: row for row in rows}
    found = []
    for name, where, value, kind in items:
        if name not in by_name or kind != "layout":
            continue
        row = by_name[name]
        corner, temperature, combination = parse_where(where)
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise RefineError(f"row {name} at {where}: {value!r} is no number") from None
        found.append(Reading(name, corner, temperature, value, margin(value, row.least, row.most), combination))
    missing = [row.name for row in rows if not row.own and row.name not in unmeasured
               and not any(each.row == row.name for each in found)]
    if missing:
        raise RefineError(f"the sign-off has no extracted figure of {', '.join(missing)}")
    return found


def choose_points(found, rows, count=POINT_COUNT, anchor=("tt", 27.0)):
    """Each binding row's worst point, rows from the least margin up, then the typical point, then
    the next worst points of any binding row, to count points in all."""
    binding = [row.name for row in rows if not row.own]
    plain = sorted((each for each in found if each.row in binding and not each.combination),
                   key=lambda each: (each.margin, binding.index(each.row)))
    chosen, reasons = [], {}

    def take(key, reason):
        if key not in chosen and len(chosen) < count:
            chosen.append(key)
        if key in chosen and reason:
            reasons.setdefault(key, []).append(reason)

    worst = {}
    for each in plain:
        worst.setdefault(each.row, each)
    for each in sorted(worst.values(), key=lambda each: (each.margin, binding.index(each.row))):
        take((each.corner, each.temperature), f"worst of {each.row}")
    take(anchor, "the typical point")
    for each in plain:
        if (each.corner, each.temperature) not in chosen and len(chosen) < count:
            take((each.corner, each.temperature), f"next worst of {each.row}")
    return chosen, reasons, worst


def report_items(report_path):
    """A sign-off's report and (row, where, value, netlist) of every figure of its spec check, from
    spec/values.csv beside the report, since the report keeps only each row's worst."""
    path = Path(report_path)
    values = path.parent / "spec" / "values.csv"
    try:
        report = json.loads(path.read_text())
        with values.open(newline="") as stream:
            items = [(entry["row"], entry["where"], entry["value"], entry["netlist"])
                     for entry in csv.DictReader(stream)]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RefineError(f"{getattr(error, 'filename', None) or path}: "
                          f"{getattr(error, 'strerror', None) or error}") from None
    except (KeyError, csv.Error) as error:
        raise RefineError(f"{values}: no column {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise RefineError(f"{path}: no figures")
    return report, items


def unmeasured_rows(report, rows):
    """The binding rows that some run of the sign-off left unmeasured, which have no figures."""
    try:
        status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise RefineError("the report has no items of its spec check") from None
    found = []
    for row in rows:
        if row.own:
            continue
        if row.name not in status:
            raise RefineError(f"row {row.name}: the report's spec check has no item")
        if status[row.name] == "error":
            found.append(row.name)
    return found


def check_worst(report, found, rows, unmeasured=()):
    """Each binding row's least margin in values.csv must be the figure that the report gives."""
    for row in rows:
        if row.own or row.name in unmeasured:
            continue
        given = report["figures"].get(f"spec.{row.name}")
        least = min((each for each in found if each.row == row.name), key=lambda each: each.margin)
        if not isinstance(given, (int, float)) or not math.isclose(given, least.value, rel_tol=1e-6, abs_tol=1e-9):
            raise RefineError(f"row {row.name}: the report gives {given!r}, its values {least.value:g}; "
                              "they are not of one run")


def rewrite_points(report_path, start_path, points_path, command, jobs=None, work=Path("build/refine/lna/points"),
                   limits=model.LIMITS, configuration=model.CONFIGURATION):
    """Writes the points file from a sign-off's worst points, with each figure's allowance the
    extracted reading less the start's schematic reading at its row's worst point."""
    report, items = report_items(report_path)
    rows = read_rows(limits, configuration)
    unmeasured = unmeasured_rows(report, rows)
    found = readings(items, rows, unmeasured)
    check_worst(report, found, rows, unmeasured)
    chosen, reasons, worst = choose_points(found, rows)
    earlier = read_plan(points_path, limits) if Path(points_path).is_file() else Plan([], {})
    every = {(at.corner, at.temperature): at for at in model.points(limits)}

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    schematic = work / "lna.spice"
    netlist.write(Path(start_path), out_path=schematic)
    wanted, kept = {}, {}
    for row in rows:
        if row.own or row.key in wanted or row.key in kept:
            continue
        if row.name in worst:
            wanted[row.key] = worst[row.name]
        elif row.key in earlier.allowance:
            kept[row.key] = row.name
        else:
            raise RefineError(f"row {row.name} was not measured, and no earlier points file gives an allowance "
                              f"for {row.key}")
    decks, owners = [], {}
    for key, reading in wanted.items():
        bench = key.partition(".")[0]
        at = every[(reading.corner, reading.temperature)]
        name = f"{bench}_{at.corner}_{at.temperature:g}"
        if name not in owners:
            decks.append(spice.Deck(name, deck_text(bench, at, (), schematic), [], devices.spinit()))
            owners[name] = bench
    measured = {}
    for deck, result in spice.each(decks, jobs=jobs, work=work / "runs", keep_going=True,
                                   after=lambda deck, folder, outputs: _measured(owners[deck.name])(deck, folder,
                                                                                                   outputs)):
        if isinstance(result, Exception):
            raise RefineError(f"{deck.name} on the start's schematic: {result}")
        measured[deck.name] = result

    allowance, notes = {}, {}
    for key, reading in wanted.items():
        bench, _, figure = key.partition(".")
        value = measured[f"{bench}_{reading.corner}_{reading.temperature:g}"].get(figure)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"{key} at {reading.corner} {reading.temperature:g} C: the schematic gave {value!r}")
        allowance[key] = round(reading.value - value, 6)
        notes[key] = f"{reading.row} at {reading.corner} {reading.temperature:g} C, " \
                     f"{reading.value:g} extracted and {value:g} on the schematic"
    for key, name in kept.items():
        allowance[key] = earlier.allowance[key]
        notes[key] = f"kept from the earlier points file, since {name} was not measured at every point"

    source = f"{Path(report_path).as_posix()}, {report.get('verdict', 'no verdict')}"
    # A row met once stays held, so the rows that an earlier points file lists are kept.
    met = [row.name for row in rows if not row.own and (row.name in earlier.met or (
        row.name in worst and worst[row.name].margin >= 0))]
    lines = [f"# Written by `{command}`.",
             "# The refinement's points, where the binding rows read worst after extraction, and for each",
             "# figure the extracted reading less the start's schematic reading at its row's worst point.",
             "# The rows that this sign-off or an earlier one met are held: a candidate that misses one scores",
             "# below all that don't.",
             f'source = "{source}"', "met = [" + ", ".join(f'"{name}"' for name in met) + "]", ""]
    for corner, temperature in chosen:
        lines += [f"# {', '.join(reasons[(corner, temperature)])}",
                  "[[point]]", f'corner = "{corner}"', f"temp = {temperature:g}", ""]
    lines.append("[allowance]")
    for key, value in allowance.items():
        lines += [f"# {notes[key]}", f'"{key}" = {value:g}']
    Path(points_path).write_text("\n".join(lines) + "\n")
    return read_plan(points_path, limits)


def plan_report(plan):
    lines = [f"points: {', '.join(at.name for at in plan.points)}"]
    lines += [f"allowance {key}: {value:+g}" for key, value in plan.allowance.items()]
    return "\n".join(lines)
