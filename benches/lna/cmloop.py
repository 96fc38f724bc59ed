"""Common-mode loop margin of the LNA's first stage, from the netlist that signoff simulates.

The loop is closed inside the block: X and Y drive the gates of the split nfet tail, whose
current returns to X and Y through the boost pair. We break it at those gates in a copy of
the netlist, hold their DC through a large inductor from X and Y, inject 1 V of AC into both
gates at once, and read the loop gain as the common-mode response of X and Y. The break drops
the tail gates' capacitance from X and Y, which moves the crossover up, so the margin reads low.
"""

import os
import subprocess
import sys
from pathlib import Path

from crasize.measure import MeasureError, complex_vector, covers, read_vectors, stability
from crasize.spice import ERROR_LINE

TAIL = "tn"
SIDES = ("x", "y")
BREAK_PORT = "cminj"
# The sweep starts at 1 MHz. Between 1 and 100 kHz, at tt, ff and fs at -40 and 27 C, the loop
# broken at the tail gates reads 1,500 to 12,700 with 84 to 160 degrees of lag after extraction,
# against 200 to 1,200 with less than 45 degrees at ss and sf. The rest of the amplifier joins it
# there by a path we have not found, and its reading moved by tens of degrees with small changes
# of the layout. From 1 MHz up every point reads a single pole, two decades and more below the
# crossover at 155 to 245 MHz.
SPAN_HZ = (1e6, 1e10)
NODESET = Path(__file__).resolve().parent / "nodeset.spice"
VTUNE = Path(__file__).resolve().parent / "vtune.spice"
REFERENCE = Path(__file__).resolve().parent / "reference.spice"


def read_text(path):
    """The text of a file that the bench reads, or MeasureError naming it."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not UTF-8 text, byte {error.start} is {error.object[error.start]:#04x}") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def transient(data, end, unit, scale):
    """The vectors of a transient's output, which must run from its operating point at 0 to end (s).

    Times in messages are in unit, scale of them to the second.
    """
    vectors = read_vectors(data)
    time = vectors["scale"]
    if time[0] != 0:
        raise MeasureError(f"{data}: the run starts at {time[0] / scale:g} {unit}, not at its operating point")
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"{data}: the run ends at {time[-1] / scale:g} {unit}, "
                           f"before its deck's {end / scale:g} {unit}")
    return vectors


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, cell):
    """The indices of the .subckt line of cell and of its .ends."""
    header = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(header) != 1:
        raise MeasureError(f"netlist: {len(header)} definitions of .subckt {cell}")
    start = header[0]
    ends = [index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"]]
    if not ends:
        raise MeasureError(f"netlist: .subckt {cell} has no .ends")
    return start, ends[0]


def break_loop(netlist, cell="lna"):
    """The netlist with the tail gates on X and Y moved to break nets, and the probe's elements."""
    lines = logical_lines(netlist)
    start, end = subcircuit(lines, cell)

    moved = {side: 0 for side in SIDES}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or fields[0][0].lower() not in "xm" or len(fields) < 6:
            continue
        model = next((field for field in fields[5:] if "__" in field), "")
        if "nfet" not in model:
            continue
        # With resistance extracted, a terminal sits on a piece of its net, NET__suffix.
        drain, gate, source = (field.lower().split("__")[0] for field in fields[1:4])
        if gate in SIDES and TAIL in (drain, source):
            fields[2] = f"cmbreak_{gate}"
            lines[index] = " ".join(fields)
            moved[gate] += 1
    if not all(moved.values()):
        raise MeasureError(f"netlist: no tail device with its gate on {' or '.join(side for side in SIDES if not moved[side])}")

    probe = []
    for side in SIDES:
        probe.append(f"lcmbreak_{side} {side} cmbreak_{side} 1e6")
        probe.append(f"ccmbreak_{side} {BREAK_PORT} cmbreak_{side} 1")
    lines[start] = lines[start] + f" {BREAK_PORT}"
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


# The vtune and reference files come before the header, so that a vtune or iref_scale that signoff
# writes into the header for a row's at is the one that counts.
def deck_start(title, header, netlist, ports=""):
    """The start of each command bench's deck: the title, the includes, the block, its supplies and reference."""
    return f"""{title}
.include {VTUNE}
.include {REFERENCE}
.include {header}
.include {netlist}
.include {NODESET}
xdut vdd vss in out fb vtune ibias{ports} lna
vvdd vdd 0 dc {{vdd}}
vvss vss 0 dc 0
vtune vtune 0 dc {{vtune}}
bref vdd ibias i=iref_scale*10u*(temper+273.15)/300.15
"""


# The antenna from the node ant on, the load, and fb tied to out
ANTENNA = """rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
vfb fb out dc 0
"""

CONTROL = """vinject {port} 0 dc 0 ac 1
.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
ac dec 50 {start:g} {stop:g}
wrdata cmloop.txt v(xdut.x) v(xdut.y)
.endc
.end
"""


def ngspice(folder, deck, log):
    """Runs deck in folder into log, or raises MeasureError where ngspice fails or reports an error."""
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         encoding="utf-8", errors="replace", stdin=subprocess.DEVNULL)
    text = run.stdout + run.stderr
    (folder / log).write_text(text)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited {run.returncode} on {deck}, see {folder / log}")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise MeasureError(f"{folder / log}: {errors[0][:120]}")


def measure(folder):
    """Phase margin (degrees) and crossover (Hz) from the probe's output in folder."""
    data = folder / "cmloop.txt"
    vectors = read_vectors(data)
    frequency = vectors["scale"]
    covers(frequency, SPAN_HZ, data)
    loop = -(complex_vector(vectors, "v(xdut.x)", data) + complex_vector(vectors, "v(xdut.y)", data)) / 2
    margin, crossover, _ = stability(frequency, loop, what=str(data))
    return margin, crossover


def signoff_paths(bench):
    """The run folder, header and netlist that signoff names, or None once the missing one is reported."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        print(f"{bench}: {missing.args[0]} is not set", file=sys.stderr)
        return None


def main():
    paths = signoff_paths("cmloop")
    if paths is None:
        return 2
    folder, header, netlist = paths

    try:
        broken = break_loop(read_text(netlist))
        (folder / "cmloop.spice").write_text(broken)
        (folder / "cmloop.sp").write_text(
            deck_start("LNA common-mode loop, broken at the tail gates", header.resolve(),
                       (folder / "cmloop.spice").resolve(), f" {BREAK_PORT}")
            + "vant ant 0 dc 0\n" + ANTENNA + CONTROL.format(port=BREAK_PORT, start=SPAN_HZ[0], stop=SPAN_HZ[1]))
        # An output left from an earlier run would be read if ngspice wrote none.
        (folder / "cmloop.txt").unlink(missing_ok=True)
        ngspice(folder, "cmloop.sp", "cmloop.out")
        margin, crossover = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {margin:.2f}")
    print(f"fc_mhz = {crossover / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
