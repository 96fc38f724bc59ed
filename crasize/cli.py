import argparse
import sys
from pathlib import Path

from crasize import devices, spice
from crasize.lna import netlist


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
                               help="L in um, repeatable; default the full list")
    tables_parser.add_argument("--jobs", type=int, help="ngspice workers; default one a core")
    tables_parser.add_argument("--kit", default=devices.KIT)
    tables_parser.add_argument("--out", default="build/tables")

    plot_parser = commands.add_parser("plot", help="draw figures")
    plot_parser.add_argument("what", choices=["tables"])
    plot_parser.add_argument("--tables", default="build/tables")
    plot_parser.add_argument("--corner", default="tt")
    plot_parser.add_argument("--out", default="build/plots")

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
    except (netlist.SizesError, devices.TableError, spice.SpiceError) as error:
        print(f"crasize: {error}", file=sys.stderr)
        return 1
    return 0


def build_tables(arguments):
    from tqdm import tqdm

    sweeps = devices.plan(arguments.device, arguments.corner, arguments.temp, arguments.kit, arguments.length)
    with tqdm(total=len(sweeps), unit="table", desc="sweeps", file=sys.stderr) as bar:
        return devices.run_sweeps(sweeps, out=Path(arguments.out), jobs=arguments.jobs,
                                  progress=lambda path: bar.update())


if __name__ == "__main__":
    sys.exit(main())
