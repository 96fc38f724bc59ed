"""Batch runs of ngspice.

Each deck runs as its own ngspice process with one thread, in the run folder of the worker that
took it, and the runner reads back the files that the deck writes with wrdata. A run that exits
non-zero, reports an error, or leaves an output missing, short or garbled raises SpiceError, which
names the deck. Workers default to the cores this process may use.
"""

import math
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ngspice reports most failures on stdout and may still exit 0, so the log is read as well.
ERROR_LINE = re.compile(r"\berror\b|\baborted\b|could not find|timestep too small|no convergence", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Output:
    """A wrdata file that a deck writes.

    rows is the number of data rows it must hold, and header the vector names of its first line
    when the deck sets wr_vecnames. A named output has a first line of names that the deck does not
    know in advance, and is read as {name: column}, the first column of each name.
    """

    file: str
    rows: int
    header: tuple = ()
    named: bool = False


@dataclass
class Deck:
    """A deck, the outputs it writes, and the .spiceinit lines that its models need."""

    name: str
    text: str
    outputs: list = field(default_factory=list)
    init: tuple = ()


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def version():
    """The ngspice version, as it names itself, for example 'ngspice-45'."""
    try:
        result = subprocess.run([executable(), "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=_environment())
    except OSError as error:
        raise SpiceError(f"ngspice --version: {error.strerror}") from None
    match = re.search(r"\bngspice-([0-9][0-9A-Za-z.+-]*)", result.stdout)
    if result.returncode != 0 or match is None:
        raise SpiceError(f"ngspice --version printed no version: {result.stdout.strip()[:120]!r}")
    return match.group(0)


def default_jobs():
    return len(os.sched_getaffinity(0))


def each(decks, jobs=None, work=Path("build/spice"), after=None, keep_going=False):
    """Runs every deck and yields (deck, {file: data}) as each finishes.

    Each data is a 2-D NumPy array of the file's rows. With after, the worker calls
    after(deck, folder, outputs) once the run is read, while the run's files are still in its
    folder, and its value is yielded in place of the outputs. The first failure stops the batch:
    decks not yet started are dropped, the runs under way are let finish, and the failure is
    raised. With keep_going every deck runs, and a failure is yielded as the deck's result.
    """
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks of one batch share a name")
    jobs = default_jobs() if jobs is None else int(jobs)
    if jobs < 1:
        raise SpiceError(f"{jobs} workers: at least one is needed")
    program = executable()

    work = Path(work)
    folders = queue.Queue()
    for index in range(min(jobs, max(len(decks), 1))):
        folder = work / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)

    # Results pass through a queue rather than the futures, so that each is let go once yielded.
    finished = queue.Queue()

    def one(deck):
        folder = folders.get()
        try:
            outputs = _run_in(program, deck, folder)
            finished.put((deck, outputs if after is None else after(deck, folder, outputs), None))
        except Exception as error:
            finished.put((deck, error, None) if keep_going else (deck, None, error))
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=folders.qsize()) as pool:
        futures = [pool.submit(one, deck) for deck in decks]
        try:
            for _ in decks:
                deck, result, error = finished.get()
                if error is not None:
                    raise error
                yield deck, result
        finally:
            for future in futures:
                future.cancel()


def run(decks, jobs=None, work=Path("build/spice")):
    """Runs every deck and returns {deck name: {file: data}}, in deck order."""
    decks = list(decks)
    results = {deck.name: result for deck, result in each(decks, jobs, work)}
    return {deck.name: results[deck.name] for deck in decks}


def _environment():
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def _run_in(program, deck, folder):
    for old in folder.iterdir():
        if old.is_dir() and not old.is_symlink():
            shutil.rmtree(old)
        else:
            old.unlink()
    # ngspice reads .spiceinit from its working folder, so every deck runs on one thread.
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in (*deck.init, "set num_threads=1")))
    (folder / "deck.sp").write_text(deck.text)

    try:
        result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace", stdin=subprocess.DEVNULL, env=_environment())
    except OSError as error:
        raise SpiceError(f"deck {deck.name}: ngspice did not start ({error.strerror})") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or log.strip()[-300:]
        raise SpiceError(f"deck {deck.name}: ngspice exited {result.returncode}: {shown}")

    return {output.file: read_output(folder / output.file, output, deck.name) for output in deck.outputs}


def read_output(path, output, deck_name):
    """The rows of one wrdata file, checked against what its deck promised."""
    where = f"deck {deck_name}: {output.file}"
    if not path.is_file():
        raise SpiceError(f"{where}: not written")
    text = path.read_text(errors="replace")
    if not text:
        raise SpiceError(f"{where}: empty")
    if not text.endswith("\n"):
        raise SpiceError(f"{where}: truncated, its last line has no end")
    lines = text.splitlines()
    names = ()
    if output.header or output.named:
        names = tuple(lines[0].split()) if lines else ()
        if output.named and not names:
            raise SpiceError(f"{where}: no line of vector names")
        if output.header and tuple(name.lower() for name in names) != tuple(name.lower() for name in output.header):
            raise SpiceError(f"{where}: header {' '.join(names)[:120]!r} is not the deck's vectors")
        lines = lines[1:]
    if len(lines) != output.rows:
        raise SpiceError(f"{where}: {len(lines)} rows, the deck writes {output.rows}")

    width = len(names) if names else len(lines[0].split()) if lines else 0
    rows = numbers(lines, width, where, SpiceError, 2 if names else 1)
    data = np.array(rows, dtype=float).reshape(len(rows), width)
    if not output.named:
        return data
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), data[:, index])
    return columns


def numbers(lines, width, where, error, first=1):
    """Each line as a row of width finite floats, or error naming the first line that is not."""
    rows = []
    for number, line in enumerate(lines, first):
        fields = line.split()
        if not fields or len(fields) != width:
            raise error(f"{where}: line {number} has {len(fields)} columns, not {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{where}: line {number} is not numbers: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise error(f"{where}: line {number} holds a value that is not finite: {line.strip()[:80]}")
        rows.append(row)
    return rows
