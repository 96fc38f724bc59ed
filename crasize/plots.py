"""Figures of the gm/ID tables."""

from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from crasize import devices

PLOT_VDS = 0.6
PLOT_VSB = 0.0

FIGURES = (
    ("gm_id_vs_id_w", "ID/W (A/um)", "gm/ID (1/V)"),
    ("ft_vs_gm_id", "gm/ID (1/V)", "fT (Hz)"),
    ("gm_gds_vs_gm_id", "gm/ID (1/V)", "gm/gds"),
)


def curves(table):
    """For each length, (ID/W, gm/ID, fT, gm/gds) along VGS at PLOT_VDS and PLOT_VSB.

    A length whose curve has no point to draw raises TableError, so that no panel is left empty.
    """
    drain = int(np.argmin(np.abs(table.axes["vds"] - PLOT_VDS)))
    bulk = int(np.argmin(np.abs(table.axes["vsb"] - PLOT_VSB)))
    for index, length in enumerate(table.axes["l"]):
        values = {name: table.data[name][index, bulk, drain] for name in ("id_w", "gm_id", "gds_id", "ft")}
        where = f"{table.source}: at L = {length:g} um, VDS = {PLOT_VDS:g} V and VSB = {PLOT_VSB:g} V"
        for name, value in values.items():
            if not np.any(np.isfinite(value) & (value > 0)):
                raise devices.TableError(f"{where}, {name} has no finite positive value to plot")
        current, ratio, ft = values["id_w"], values["gm_id"], values["ft"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = ratio / values["gds_id"]
        keep = (current > 0) & (ratio > 0) & (ft > 0) & np.isfinite(ratio) & np.isfinite(gain) & np.isfinite(ft)
        if not np.any(keep):
            raise devices.TableError(f"{where}, no bias point has ID/W, gm/ID, gds/ID and fT all to plot")
        yield length, current[keep], ratio[keep], ft[keep], gain[keep]


def tables(directory="build/tables", corner="tt", out="build/plots"):
    """One figure a device and plot, with a panel for each temperature. Returns the paths written."""
    directory = Path(directory)
    # Every table is read and checked before anything is drawn.
    drawn = {}
    for name in devices.DEVICES:
        drawn[name] = []
        for temperature in devices.TEMPERATURES:
            table = devices.Table.load(directory / devices.table_name(name, corner, temperature))
            drawn[name].append((table, list(curves(table))))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, loaded in drawn.items():
        for figure_name, x_label, y_label in FIGURES:
            figure = Figure(figsize=(5 * len(loaded), 4))
            panels = figure.subplots(1, len(loaded), sharey=True)
            for panel, (table, lines) in zip(np.atleast_1d(panels), loaded):
                for length, current, ratio, ft, gain in lines:
                    x, y = {
                        "gm_id_vs_id_w": (current, ratio),
                        "ft_vs_gm_id": (ratio, ft),
                        "gm_gds_vs_gm_id": (ratio, gain),
                    }[figure_name]
                    panel.plot(x, y, label=f"L = {length:g} um")
                if figure_name == "gm_id_vs_id_w":
                    panel.set_xscale("log")
                else:
                    panel.set_yscale("log")
                panel.set_title(f"{name}, {corner}, {table.temperature:g} C")
                panel.set_xlabel(x_label)
                panel.grid(True, which="both", alpha=0.3)
            np.atleast_1d(panels)[0].set_ylabel(y_label)
            np.atleast_1d(panels)[-1].legend(fontsize="small")
            figure.suptitle(f"VDS = {PLOT_VDS:g} V, VSB = {PLOT_VSB:g} V")
            figure.tight_layout()
            path = out / f"{name}_{corner}_{figure_name}.png"
            figure.savefig(path, dpi=100)
            written.append(path)
    return written
