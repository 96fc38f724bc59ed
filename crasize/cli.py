import argparse
import json
import os
import sys
from pathlib import Path

from crasize import devices, spice
from crasize.lna import compare, model, netlist, noise, refine, sizing


class OutputError(ValueError):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crasize")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist_parser = commands.add_parser("netlist", help="write a block's netlist from its sizes file")
    netlist_parser.add_argument("block", choices=["lna"])
    netlist_parser.add_argument("--sizes", default=str(netlist.DESIGN / "sizes.toml"))
    netlist_parser.add_argument("--out", default="build/lna/lna.spice")

    tables_parser = commands.add_parser("tables", help="sweep the kit's devices into gm/ID tables")
    tables_parser.add_argument("--device", action="append", help="device, repeatable; default every device")
    tables_parser.add_argument("--corner", action="append", help="corner, repeatable; default every corner")
    tables_parser.add_argument("--temp", action="append", type=float, help="temperature in C, repeatable")
    tables_parser.add_argument("--length", action="append", type=float,
                               help="L in um, repeatable; default the full list. A table of fewer lengths is read "
                                    "only at them and between neighbours on the full list")
    tables_parser.add_argument("--jobs", type=int, help="ngspice workers; default one a core")
    tables_parser.add_argument("--kit", default=devices.KIT)
    tables_parser.add_argument("--out", default="build/tables")

    plot_parser = commands.add_parser("plot", help="draw figures")
    plot_parser.add_argument("what", choices=["tables"])
    plot_parser.add_argument("--tables", default="build/tables")
    plot_parser.add_argument("--corner", default="tt")
    plot_parser.add_argument("--out", default="build/plots")

    model_parser = commands.add_parser("model", help="predict a block's figures and check its saturation margins")
    model_parser.add_argument("block", choices=["lna"])
    model_parser.add_argument("--corner", action="append", help="corner, repeatable; default every corner")
    model_parser.add_argument("--temp", action="append", type=float, help="temperature in C, repeatable")
    model_parser.add_argument("--tables", default="build/tables")
    model_parser.add_argument("--sizes", default=str(netlist.DESIGN / "sizes.toml"))
    model_parser.add_argument("--jobs", type=int, help="ngspice workers; default one a core")
    model_parser.add_argument("--pending", help="pending list whose crasize:equations:saturation rows hold failures open")

    compare_parser = commands.add_parser("compare", help="hold a block's model to ngspice within a factor of 2")
    compare_parser.add_argument("block", choices=["lna"])
    compare_parser.add_argument("--tables", default="build/tables")
    compare_parser.add_argument("--netlist", default="build/lna/lna.spice")
    compare_parser.add_argument("--sizes", default=str(netlist.DESIGN / "sizes.toml"))
    compare_parser.add_argument("--doc", help="write the generated agreement table here")
    compare_parser.add_argument("--jobs", type=int, help="ngspice workers; default one a core")

    noise_parser = commands.add_parser("noise", help="noise contributions of the extracted block at the antenna")
    noise_parser.add_argument("block", choices=["lna"])
    noise_parser.add_argument("--corner", required=True)
    noise_parser.add_argument("--temp", required=True, type=float, help="temperature in C")
    noise_parser.add_argument("--netlist", default="build/extracted/lna.spice")
    noise_parser.add_argument("--schematic", default="build/lna/lna.spice")
    noise_parser.add_argument("--json", help="write the figures here as JSON")

    refine_parser = commands.add_parser("refine", help="refine a block's sizes by batch ngspice on its schematic")
    refine_parser.add_argument("block", choices=["lna"])
    refine_parser.add_argument("--optimizer", choices=refine.OPTIMIZERS, default="nelder-mead")
    refine_parser.add_argument("--evaluations", type=int, default=200, help="candidates evaluated, the start included")
    refine_parser.add_argument("--seed", type=int, default=1)
    refine_parser.add_argument("--batch", type=int, default=4, help="candidates a batch under TPE and CMA-ES")
    refine_parser.add_argument("--start", default=str(netlist.DESIGN / "sizes.toml"))
    refine_parser.add_argument("--points", default=str(refine.POINTS))
    refine_parser.add_argument("--out", default="build/refine/lna/sizes.toml")
    refine_parser.add_argument("--log", default="build/refine/lna/evaluations.csv")
    refine_parser.add_argument("--jobs", type=int, help="ngspice workers; default one a core")
    refine_parser.add_argument("--points-from", metavar="REPORT",
                               help="rewrite the points file from a sign-off's report.json and the start's "
                                    "schematic, and stop")

    size_parser = commands.add_parser("size", help="size a block from its specification and the gm/ID tables")
    size_parser.add_argument("block", choices=["lna"])
    size_parser.add_argument("--tables", default="build/tables")
    size_parser.add_argument("--out", default="build/size/lna/sizes.toml")
    size_parser.add_argument("--jobs", type=int, help="ngspice workers; default one a core")

    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            netlist.write(arguments.sizes, out_path=Path(arguments.out))
            print(f"wrote {arguments.out}")
        elif arguments.command == "tables":
            written = build_tables(arguments)
            for path in written:
                print(f"wrote {path}")
        elif arguments.command == "plot":
            from crasize import plots

            for path in plots.tables(arguments.tables, arguments.corner, arguments.out):
                print(f"wrote {path}")
        elif arguments.command == "model":
            return model_points(arguments)
        elif arguments.command == "compare":
            return compare_lna(arguments, argv)
        elif arguments.command == "noise":
            noise_lna(arguments)
        elif arguments.command == "refine":
            refine_lna(arguments, argv)
        elif arguments.command == "size":
            return size_lna(arguments, argv)
    except (netlist.SizesError, devices.TableError, spice.SpiceError, model.ModelError,
            compare.CompareError, noise.NoiseError, refine.RefineError, sizing.SizingError, OutputError,
            OSError) as error:
        print(f"crasize: {error}", file=sys.stderr)
        return 1
    return 0


def model_points(arguments):
    """Predictions beside the limits at each point, and a failure for any device out of saturation
    that no pending row holds open."""
    every = model.points()
    chosen = [at for at in every
              if (not arguments.corner or at.corner in arguments.corner)
              and (not arguments.temp or at.temperature in arguments.temp)]
    if not chosen:
        raise model.ModelError("no point of the specification matches the corners and temperatures given")
    sizes = netlist.checked(arguments.sizes)[1]
    decks = [model.elements_deck(sizes, at) for at in chosen]
    results = spice.run(decks, jobs=arguments.jobs, work=Path("build/spice/model"))
    bounds = model.limits()
    failures = []
    for deck, at in zip(decks, chosen):
        prediction = model.predict(sizes, model.load_tables(arguments.tables, at),
                                   model.read_elements(sizes, results[deck.name]), at)
        shown = []
        for figure, value in prediction.figures.items():
            least, most = bounds.get(figure, (None, None))
            limit = f" (at least {least:g})" if least is not None else f" (at most {most:g})" if most is not None else ""
            shown.append(f"{figure} {value:.4g}{limit}")
        device, margin = prediction.operating.saturation()[0]
        print(f"{at.name}: " + ", ".join(shown) + f"; least saturation margin {device} {margin * 1e3:.0f} mV")
        failures += model.saturation_failures(prediction)

    rows = model.pending_rows(arguments.pending, "crasize:equations:saturation_") if arguments.pending else []
    failing, held, stale = model.sort_failures(failures, rows, complete=len(chosen) == len(every))
    for key, message in held:
        print(f"open, pending {key}: {message}")
    for key, message in failing:
        print(f"crasize: {message} ({key})", file=sys.stderr)
    for row in stale:
        print(f"crasize: nothing fails under the pending row {row}, which must be removed", file=sys.stderr)
    return 1 if failing or stale else 0


def writable(path):
    """Refuses an output file that could not be written once a run is done."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path}: is a folder, where the output is a file")
    if not path.parent.is_dir():
        raise OutputError(f"{path}: no folder {path.parent} to write it in")
    if not os.access(path if path.exists() else path.parent, os.W_OK):
        raise OutputError(f"{path}: cannot be written")


def compare_lna(arguments, argv):
    if arguments.doc:
        writable(arguments.doc)
    result = compare.compare(arguments.tables, arguments.netlist, arguments.sizes, jobs=arguments.jobs)
    print(compare.report(result))
    if arguments.doc:
        words = ["crasize"] + list(argv if argv is not None else sys.argv[1:])
        path = Path(arguments.doc)
        path.write_text(compare.document(result, " ".join(words)))
        print(f"wrote {path}")
    if not result.passed:
        print(f"crasize: a figure lies outside a factor of {compare.FACTOR:g}", file=sys.stderr)
        return 1
    return 0


def noise_lna(arguments):
    if arguments.json:
        writable(arguments.json)
    result = noise.breakdown(arguments.corner, arguments.temp, arguments.netlist, arguments.schematic)
    print(noise.report(result))
    if arguments.json:
        path = Path(arguments.json)
        path.write_text(json.dumps(noise.figures(result), indent=2) + "\n")
        print(f"wrote {path}")


def refine_lna(arguments, argv):
    words = " ".join(["crasize"] + list(argv if argv is not None else sys.argv[1:]))
    if arguments.points_from:
        plan = refine.rewrite_points(arguments.points_from, arguments.start, arguments.points, words,
                                     jobs=arguments.jobs, work=Path(arguments.out).parent / "points")
        print(refine.plan_report(plan))
        print(f"wrote {arguments.points}")
        return
    for path in (arguments.out, arguments.log):
        if Path(path).parts[:1] == ("build",):
            Path(path).parent.mkdir(parents=True, exist_ok=True)
        writable(path)
    from tqdm import tqdm

    problem = refine.problem(arguments.start, arguments.points)
    with tqdm(total=arguments.evaluations, unit="evaluation", desc="refine", file=sys.stderr) as bar:
        def progress(evaluation, best, batch):
            bar.set_postfix_str(f"batch {batch}, best {best.score.value:+.4f} ({best.score.least})")
            bar.update()

        search = refine.refine(problem, arguments.optimizer, arguments.evaluations, arguments.seed,
                               Path(arguments.out).parent, arguments.log, arguments.jobs, arguments.batch, progress)
    print(refine.report(search))
    path = Path(arguments.out)
    path.write_text(refine.sizes_text(search, words))
    print(f"wrote {path} and {arguments.log}")


def size_lna(arguments, argv):
    words = " ".join(["crasize"] + list(argv if argv is not None else sys.argv[1:]))
    landed = netlist.DESIGN / "sizes.toml"
    result = sizing.size(arguments.tables, landed, jobs=arguments.jobs)
    out = sizing.write(result, landed, arguments.out, words)
    predictions, failures = sizing.predict(result.sizes, arguments.tables, jobs=arguments.jobs)
    print(sizing.report(result, predictions, failures, model.limits(), arguments.tables, out))
    return 1 if failures else 0


def build_tables(arguments):
    from tqdm import tqdm

    sweeps = devices.plan(arguments.device, arguments.corner, arguments.temp, arguments.kit, arguments.length)
    with tqdm(total=len(sweeps), unit="table", desc="sweeps", file=sys.stderr) as bar:
        return devices.run_sweeps(sweeps, out=Path(arguments.out), jobs=arguments.jobs,
                                  progress=lambda path: bar.update())


if __name__ == "__main__":
    sys.exit(main())
