"""Netlist writer for the LNA, and the only reader of its sizes file.

The sizes file is the only place where device sizes live. The writer fills the netlist template
from it, and refuses a template key that the sizes file lacks, a size that the file holds but no
template line uses, and a size that the kit's models or device generators don't cover. The layout
generator reads the sizes from a Tcl file that this module writes once they have passed the same
checks. A resistor with a segment count is written as that many equal segments in series, as the
layout draws it, since each segment carries the resistance of its two heads.
"""

import argparse
import os
import re
import string
import sys
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "lna"

KIT = "sky130A"
FET_MODELS = Path("libs.tech/combined/continuous/models_fet.spice")
RESISTOR_MODELS = Path("libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice")
GENERATORS = Path("libs.tech/magic/sky130A.tcl")

TRANSISTORS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
MIM = "sky130_fd_pr__cap_mim_m3_1"
HIGH_PO = "sky130_fd_pr__res_high_po"

COUNTS = ("nf", "m", "segments")


class SizesError(ValueError):
    pass


# Sizes file

def read_sizes(path=DESIGN / "sizes.toml"):
    return _load(path)[1]


def _load(path):
    """The file's bytes and its tables, with every number finite and positive and every count whole."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SizesError(f"{path}: cannot read ({error.strerror})") from None
    try:
        sizes = tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError as error:
        raise SizesError(f"{path}: not UTF-8 (byte {error.start} is 0x{data[error.start]:02x})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    for device, values in sizes.items():
        if not isinstance(values, dict):
            raise SizesError(f"{path}: '{device}' is not a table")
        for key, value in values.items():
            if key == "wname":
                if not isinstance(value, str):
                    raise SizesError(f"{path}: {device}.wname must be a quoted high_po width such as \"0p69\"")
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < float("inf"):
                raise SizesError(f"{path}: {device}.{key} = {value!r} must be a finite positive number")
            if key in COUNTS:
                if value != int(value):
                    raise SizesError(f"{path}: {device}.{key} = {value!r} must be a whole number of at least 1")
                values[key] = int(value)
    return data, sizes


def flatten(sizes):
    return {f"{device}_{key}": value for device, values in sizes.items() for key, value in values.items()}


# Kit limits

@dataclass(frozen=True)
class Bin:
    """One model bin in um, which ngspice picks for lmin <= L < lmax and wmin <= W < wmax."""
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float


@dataclass(frozen=True)
class Limits:
    kit: Path
    bins: dict
    mim: dict
    high_po: dict


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizesError("PDK_ROOT is not set, so the kit's device limits can't be read")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise SizesError(f"no {KIT} kit found under PDK_ROOT={root} (no folder {folder})")
    return folder


def _kit_text(kit, relative):
    path = Path(kit) / relative
    try:
        return path, path.read_text(encoding="utf-8")
    except OSError as error:
        raise SizesError(f"{path}: cannot read the kit's file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SizesError(f"{path}: the kit's file is not UTF-8") from None


def limits(kit=None):
    kit = Path(kit) if kit is not None else kit_folder()
    if not kit.is_dir():
        raise SizesError(f"no {KIT} kit found at {kit}")
    path, text = _kit_text(kit, FET_MODELS)
    bins = {model: fet_bins(text, path, model) for model in TRANSISTORS}
    generators_path, generators = _kit_text(kit, GENERATORS)
    mim = generator_defaults(generators, generators_path, MIM, ("wmin", "wmax", "lmin", "lmax"))
    resistors_path, resistors = _kit_text(kit, RESISTOR_MODELS)
    high_po = {}
    for width in re.findall(rf"^\.subckt\s+{HIGH_PO}_([0-9]+p[0-9]+)\s", resistors, re.MULTILINE):
        # Only a width that the device generator draws too
        if f"proc sky130::{HIGH_PO}_{width}_defaults " in generators:
            defaults = generator_defaults(generators, generators_path, f"{HIGH_PO}_{width}", ("lmin",))
            high_po[width] = defaults["lmin"]
    if not high_po:
        raise SizesError(f"{resistors_path}: no high_po width that {generators_path} draws too")
    return Limits(kit, bins, mim, high_po)


def fet_bins(text, path, model):
    match = re.search(rf"^\.subckt\s+{model}\s(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SizesError(f"{path}: no subcircuit {model}")
    body = re.sub(r"\n\+", " ", match.group(1))
    bins = []
    for line in body.splitlines():
        if not line.lower().startswith(".model"):
            continue
        name = line.split()[1]
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line)}
        edges = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            try:
                edges.append(round(float(values[key]) * 1e6, 6))
            except (KeyError, ValueError):
                raise SizesError(f"{path}: model {name} of {model} has no {key}") from None
        bins.append(Bin(name, *edges))
    if not bins:
        raise SizesError(f"{path}: {model} has no model bins")
    return tuple(bins)


def generator_defaults(text, path, device, keys):
    """Numbers from the default parameters of one of the kit's Magic device generators."""
    match = re.search(rf"^proc sky130::{device}_defaults {{}} {{\s*return {{(.*?)}}\s*}}", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise SizesError(f"{path}: no default parameters for {device}")
    words = tcl_words(match.group(1).replace("\\\n", " "))
    defaults = dict(zip(words[::2], words[1::2]))
    found = {}
    for key in keys:
        try:
            found[key] = float(defaults[key])
        except (KeyError, ValueError):
            raise SizesError(f"{path}: the defaults of {device} give no {key}") from None
    return found


def tcl_words(text):
    words = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
        elif text[index] == "{":
            depth, start = 1, index + 1
            while depth:
                index += 1
                if index == len(text):
                    raise SizesError(f"unbalanced braces in '{text[:40]}'")
                depth += {"{": 1, "}": -1}.get(text[index], 0)
            words.append(text[start:index])
            index += 1
        else:
            start = index
            while index < len(text) and not text[index].isspace():
                index += 1
            words.append(text[start:index])
    return words


def spans(ranges):
    """Half-open ranges merged where they meet or overlap, so that the gaps between them remain."""
    merged = []
    for low, high in sorted(ranges):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def outside(value, ranges, what, device):
    """Why a value lies in none of the ranges, with the limit it breaks; None if it lies in one."""
    merged = spans(ranges)
    if any(low <= value < high for low, high in merged):
        return None
    if value < merged[0][0]:
        return f"is below {merged[0][0]:g} um, the least {what} in the kit's bins for {device}"
    if value >= merged[-1][1]:
        return f"is past the kit's bins for {device}, whose {what} must stay below {merged[-1][1]:g} um"
    below = max(high for low, high in merged if high <= value)
    above = min(low for low, high in merged if low > value)
    return f"lies in a gap of the kit's bins for {device}, whose {what} skips from {below:g} to {above:g} um"


# Checks of each template line's device

@dataclass(frozen=True)
class Size:
    value: object
    where: str
    key: tuple = None


PARAMETERS = {"transistor": ({"w", "l"}, {"nf"}), "mim": ({"w", "l"}, {"m"}), "high_po": ({"l"}, set())}


def check(sizes, template_text, limits, sizes_path, template_path):
    """Every size against the limits of the kit's device that its template line names."""
    names = {f"{device}_{key}": (device, key) for device, values in sizes.items() for key in values}

    def size(name, text):
        match = re.fullmatch(r"\$\{(\w+)\}", text)
        if match:
            if match.group(1) not in names:
                raise SizesError(f"{template_path}: {name}=${{{match.group(1)}}} names no size")
            device, key = names[match.group(1)]
            if name != "wname" and isinstance(sizes[device][key], str):
                raise SizesError(f"{sizes_path}: {device}.{key} = '{sizes[device][key]}' is a name, where {name} "
                                 "needs a number")
            return Size(sizes[device][key], f"{sizes_path}: {device}.{key}", (device, key))
        if name == "wname":
            return Size(text, f"{template_path}: {HIGH_PO}_{text}")
        try:
            return Size(float(text), f"{template_path}: {name}")
        except ValueError:
            raise SizesError(f"{template_path}: {name}={text} is neither a number nor one size") from None

    checked = set()
    for line in template_text.splitlines():
        if not line.strip() or line.lstrip().startswith(("*", ".")):
            continue
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            if "${" in line:
                raise SizesError(f"{template_path}: sizes on a line without a device of the kit: {line}")
            continue
        if model in TRANSISTORS:
            kind = "transistor"
        elif model == MIM:
            kind = "mim"
        elif model.startswith(f"{HIGH_PO}_"):
            kind = "high_po"
        else:
            raise SizesError(f"{template_path}: no limits are known for {model}")
        parameters = {name: size(name, value) for name, value in (word.split("=", 1) for word in words if "=" in word)}
        needed, allowed = PARAMETERS[kind]
        if not needed <= parameters.keys() <= needed | allowed:
            raise SizesError(f"{template_path}: {model} takes {', '.join(sorted(needed | allowed))} and needs "
                             f"{', '.join(sorted(needed))}: {line}")
        if kind == "transistor":
            check_transistor(model, parameters, limits)
        elif kind == "mim":
            check_mim(parameters, limits)
        else:
            length = parameters["l"]
            parameters["wname"] = size("wname", model[len(HIGH_PO) + 1:])
            if length.key and "segments" in sizes[length.key[0]]:
                device = length.key[0]
                parameters["segments"] = Size(sizes[device]["segments"], f"{sizes_path}: {device}.segments",
                                              (device, "segments"))
            check_high_po(parameters, limits)
        checked |= {size.key for size in parameters.values() if size.key}

    unchecked = sorted(f"{device}.{key}" for device, key in names.values() if (device, key) not in checked)
    if unchecked:
        raise SizesError(f"{sizes_path}: no kit limit covers {', '.join(unchecked)}")


def check_count(count):
    if count.value != int(count.value) or count.value < 1:
        raise SizesError(f"{count.where} = {count.value:g} must be a whole number of at least 1")


def check_transistor(model, parameters, limits):
    device = model.removeprefix("sky130_fd_pr__")
    w, l = parameters["w"], parameters["l"]
    nf = parameters.get("nf", Size(1, ""))
    check_count(nf)
    bins = limits.bins[model]
    reason = outside(l.value, [(bin.lmin, bin.lmax) for bin in bins], "length", device)
    if reason:
        raise SizesError(f"{l.where} = {l.value:g} um {reason}")

    # ngspice picks a multi-finger device's bin by the width of one finger under the kit's
    # settings (ngbehavior=hsa), so W/nf is checked and not W.
    finger = w.value / nf.value
    reason = outside(finger, [(bin.wmin, bin.wmax) for bin in bins if bin.lmin <= l.value < bin.lmax],
                     f"finger width at L = {l.value:g} um", device)
    if reason:
        fingers = f" in {nf.value:g} fingers of {finger:g} um" if nf.value > 1 else ""
        raise SizesError(f"{w.where} = {w.value:g} um{fingers} {reason}")


def check_mim(parameters, limits):
    for key in ("w", "l"):
        side = parameters[key]
        least, most = limits.mim[f"{key}min"], limits.mim[f"{key}max"]
        if side.value < least:
            raise SizesError(f"{side.where} = {side.value:g} um is below {least:g} um, the least {key} of a "
                             f"{MIM} unit in the kit's device generator")
        if side.value > most:
            raise SizesError(f"{side.where} = {side.value:g} um is above {most:g} um, the greatest {key} of a "
                             f"{MIM} unit in the kit's device generator")
    check_count(parameters.get("m", Size(1, "")))


def check_high_po(parameters, limits):
    width, length = parameters["wname"], parameters["l"]
    if width.value not in limits.high_po:
        raise SizesError(f"{width.where} = '{width.value}' is none of the kit's high_po widths, "
                         f"{', '.join(limits.high_po)}")
    segments = parameters.get("segments", Size(1, ""))
    check_count(segments)
    least = limits.high_po[width.value]
    segment = length.value / segments.value
    if segment < least:
        pieces = f" in {segments.value} segments of {segment:g} um" if segments.value > 1 else ""
        raise SizesError(f"{length.where} = {length.value:g} um{pieces} is below {least:g} um, the least length "
                         f"of a {HIGH_PO}_{width.value} segment in the kit's device generator")


# Netlist

def segmented(text, sizes):
    lines = []
    for line in text.splitlines():
        keys = [device for device, values in sizes.items() if "segments" in values and f"${{{device}_l}}" in line]
        if not keys:
            lines.append(line)
            continue
        device = keys[0]
        count = sizes[device]["segments"]
        fields = line.split()
        name, first, last, rest = fields[0], fields[1], fields[2], fields[3:]
        nodes = [first] + [f"{device}_{index}" for index in range(1, count)] + [last]
        for index in range(count):
            segment = " ".join(rest).replace(f"${{{device}_l}}", f"${{{device}_segment}}")
            lines.append(f"{name}_{index + 1} {nodes[index]} {nodes[index + 1]} {segment}")
        lines.append(f"* ${{{device}_segments}} segments of ${{{device}_l}} um in all")
    return "\n".join(lines) + "\n"


def check_entries(sizes, used, sizes_path):
    """Every template key filled by exactly one size, and every size used, named by its entry."""
    filling = {}
    for device, entries in sizes.items():
        if not entries:
            raise SizesError(f"{sizes_path}: entry [{device}] holds no sizes")
        for key in entries:
            filling.setdefault(f"{device}_{key}", []).append(f"{device}.{key}")
    for name, sources in filling.items():
        if len(sources) > 1:
            raise SizesError(f"{sizes_path}: {' and '.join(sources)} both fill ${{{name}}}")

    wanted = {}
    for name in sorted(used - filling.keys()):
        wanted.setdefault(name.rpartition("_")[0], []).append(f"${{{name}}}")
    missing = [f"[{device}] has no size for {', '.join(names)} (it has {', '.join(sorted(sizes[device]))})"
               if device in sizes else f"no entry [{device}] for {', '.join(names)}"
               for device, names in wanted.items()]
    if missing:
        raise SizesError(f"{sizes_path}: " + "; ".join(missing))

    unused = {device: [key for key in entries if f"{device}_{key}" not in used] for device, entries in sizes.items()}
    listed = [f"[{device}]" if len(keys) == len(sizes[device]) else ", ".join(f"{device}.{key}" for key in keys)
              for device, keys in unused.items() if keys]
    if listed:
        raise SizesError(f"{sizes_path}: sizes no netlist line uses: {', '.join(listed)}")


def checked(sizes_path=DESIGN / "sizes.toml", template_path=DESIGN / "lna.spice.in", kit=None):
    """The sizes file's bytes, its sizes, and the netlist, once every check has passed."""
    data, sizes = _load(sizes_path)
    try:
        template_text = Path(template_path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SizesError(f"{template_path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    values = flatten(sizes)
    for device, device_sizes in sizes.items():
        if "segments" in device_sizes and "l" in device_sizes:
            values[f"{device}_segment"] = device_sizes["l"] / device_sizes["segments"]

    # A segmented resistor's line also names its segment count, in the comment that follows its chain.
    pattern = string.Template.pattern
    used = {match.group("braced") for match in pattern.finditer(template_text) if match.group("braced")}
    used |= {f"{device}_segments" for device, device_sizes in sizes.items()
             if "segments" in device_sizes and f"{device}_l" in used}
    check_entries(sizes, used, sizes_path)

    # Limits before the chains are drawn out, since a huge segment count would make them slow
    check(sizes, template_text, limits(kit), sizes_path, template_path)
    template = string.Template(segmented(template_text, sizes))
    return data, sizes, template.substitute({key: format_value(value) for key, value in values.items()})


def write(sizes_path=DESIGN / "sizes.toml", template_path=DESIGN / "lna.spice.in", out_path=None, kit=None):
    text = checked(sizes_path, template_path, kit)[2]
    if out_path is not None:
        replace(out_path, text)
    return text


def format_value(value):
    if isinstance(value, float):
        return f"{value:.12g}"
    return str(value)


def replace(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)


# Sizes for the layout generator

TCL_PROCEDURES = """
# The sizes, provided that the sizes file is still the one they were checked from
proc sizes::current {path} {
    variable generated
    variable length
    variable crc32
    variable tables
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    fconfigure $channel -translation binary
    set data [::read $channel]
    close $channel
    if {[string length $data] != $length || [zlib crc32 $data] != $crc32} {
        error "$path has changed since $generated was written from it; make layout checks the sizes again"
    }
    return $tables
}

# One size
proc sizes::get {tables device key} {
    if {![dict exists $tables $device $key]} {
        error "sizes: no $device.$key"
    }
    return [dict get $tables $device $key]
}
"""


def tcl(command, sizes_path=DESIGN / "sizes.toml", template_path=DESIGN / "lna.spice.in", kit=None):
    """The checked sizes as a Tcl script for the layout generator, which names the command that wrote it."""
    kit = Path(kit) if kit is not None else kit_folder()
    data, sizes, _ = checked(sizes_path, template_path, kit)
    lines = [
        f"# Generated by `{command}` from {shown(sizes_path)}, checked against the kit at {kit}. Do not edit.",
        "",
        "namespace eval sizes {",
        "    variable generated [file normalize [info script]]",
        f"    variable length {len(data)}",
        f"    variable crc32 {zlib.crc32(data)}",
        "    variable tables {",
    ]
    for device, values in sizes.items():
        words = []
        for key, value in values.items():
            text = repr(value) if isinstance(value, float) else str(value)
            if not re.fullmatch(r"\w+", key, re.ASCII) or not re.fullmatch(r"[\w.+-]+", text, re.ASCII):
                raise SizesError(f"{sizes_path}: {device}.{key} = {value!r} can't be written for the layout")
            words += [key, text]
        if not re.fullmatch(r"\w+", device, re.ASCII):
            raise SizesError(f"{sizes_path}: table name '{device}' can't be written for the layout")
        lines.append(f"        {device} {{{' '.join(words)}}}")
    lines += ["    }", "}"]
    return "\n".join(lines) + "\n" + TCL_PROCEDURES


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crasize.lna.netlist",
                                     description="check the sizes and write them as Tcl for the layout generator")
    parser.add_argument("--tcl", required=True, help="the Tcl file to write")
    parser.add_argument("--sizes", default=str(DESIGN / "sizes.toml"))
    parser.add_argument("--template", default=str(DESIGN / "lna.spice.in"))
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m crasize.lna.netlist"] + argv)
    try:
        text = tcl(command, arguments.sizes, arguments.template)
    except SizesError as error:
        print(f"crasize: {error}", file=sys.stderr)
        return 1

    # Written only when it changes, so that make remakes the layout only then
    out = Path(arguments.tcl)
    if out.is_file() and out.read_text() == text:
        print(f"{out} is up to date")
    else:
        replace(out, text)
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
