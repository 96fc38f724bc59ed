"""Builds one device's table twice, by the batched sweep and by one .op a point, and prints the ratio.

The batched build is `crasize tables` for one device, corner and temperature: one deck with every
length as an instance and a nested .dc at each VSB. The loop build runs one deck for each length
and VSB, in which a control loop steps VGS and VDS and runs one .op at each point. Both use the
same worker count and the same .noise loop, and the two tables are compared value by value.
"""

import argparse
import dataclasses
import resource
import time
from pathlib import Path

import numpy as np

from crasize import devices, spice


def loop_deck(chosen, corner, temperature, length, step, vsb, kit):
    sign = chosen.polarity
    saved = devices.vectors(chosen, 1)
    lines = devices.circuit(chosen, corner, temperature, (length,), kit)
    control = [
        ".control", "set wr_singlescale", "set appendwrite", "save " + " ".join(saved),
        f"alter vbs dc = {-sign * vsb:g}",
        "foreach vd " + " ".join(f"{sign * value:g}" for value in devices.VDS),
        "alter vds dc = $vd",
        "foreach vg " + " ".join(f"{sign * value:g}" for value in devices.VGS),
        "alter vgs dc = $vg",
        "op",
        "wrdata op.txt " + " ".join(saved),
        "destroy all",
        "end", "end", "unset appendwrite",
    ]
    noise, noise_output = devices.noise_control(chosen, 1, step)
    control += noise + [".endc", ".end"]
    output = spice.Output("op.txt", len(devices.VGS) * len(devices.VDS))
    return spice.Deck(f"{length:g}_{step}", "\n".join(lines + control) + "\n", [output, noise_output],
                      devices.spinit())


def merged(chosen, lengths, results):
    """The loop decks' outputs in the layout of one batched deck."""
    merged_result = {}
    gate = np.tile(devices.VGS * chosen.polarity, len(devices.VDS))[:, None]
    for step in range(len(chosen.vsb)):
        # An op row starts with the op plot's scale column, which the sweep's rows don't have.
        columns = [results[f"{length:g}_{step}"]["op.txt"][:, 1:] for length in lengths]
        merged_result[f"dc{step}.txt"] = np.hstack([gate] + columns)
        noise = [results[f"{length:g}_{step}"][f"noise{step}.txt"].reshape(
            len(devices.NOISE_VDS), len(devices.NOISE_VGS), 1, len(devices.NOISE_HZ), 3) for length in lengths]
        merged_result[f"noise{step}.txt"] = np.concatenate(noise, axis=2).reshape(-1, 3)
    return merged_result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--device", default="nfet_01v8_lvt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--jobs", type=int, default=spice.default_jobs())
    parser.add_argument("--work", default="build/bench/tables")
    arguments = parser.parse_args()

    chosen = devices.device(arguments.device)
    work = Path(arguments.work)
    start, cpu = time.perf_counter(), children_cpu()
    batched_path, = devices.build([chosen.name], [arguments.corner], [arguments.temp], out=work / "batched",
                                  jobs=arguments.jobs, work=work / "batched_runs", command="bench/tables_speed.py")
    batched_seconds, batched_cpu = time.perf_counter() - start, children_cpu() - cpu

    start, cpu = time.perf_counter(), children_cpu()
    decks = [loop_deck(dataclasses.replace(chosen, vsb=(vsb,)), arguments.corner, arguments.temp, length, step, vsb,
                       devices.KIT)
             for length in chosen.lengths for step, vsb in enumerate(chosen.vsb)]
    results = spice.run(decks, jobs=arguments.jobs, work=work / "loop_runs")
    metadata = {"device": chosen.name, "kit": devices.KIT, "corner": arguments.corner, "ngspice": spice.version(),
                "width_um": devices.WIDTH_UM, "fingers": devices.FINGERS, "command": "bench/tables_speed.py"}
    arrays = devices.assemble(chosen, arguments.corner, arguments.temp, chosen.lengths,
                              merged(chosen, chosen.lengths, results), metadata)
    loop_path = work / "loop" / batched_path.name
    devices.write_table(loop_path, arrays)
    loop_seconds, loop_cpu = time.perf_counter() - start, children_cpu() - cpu

    batched, loop = devices.Table.load(batched_path), devices.Table.load(loop_path)
    points = len(chosen.lengths) * len(chosen.vsb) * len(devices.VDS) * len(devices.VGS)
    print(f"{chosen.name} at {arguments.corner}, {arguments.temp} C, {points} bias points, {arguments.jobs} workers")
    print("                          wall      ngspice CPU")
    print(f"batched sweep     1 deck   {batched_seconds:7.1f} s  {batched_cpu:7.1f} s")
    print(f"one .op a point {len(decks):3d} decks  {loop_seconds:7.1f} s  {loop_cpu:7.1f} s")
    print(f"ratio                      {loop_seconds / batched_seconds:7.2f}    {loop_cpu / batched_cpu:7.2f}")
    # At VDS = 0 the drain current is numerical noise of 1e-40 A, so such points are left out.
    conducting = batched.data["id_w"] > 1e-15
    for name in ("id_w", "gm_id", "cgg_w", "svg_10mhz"):
        first, second = batched.data[name], loop.data[name]
        both = np.isfinite(first) & np.isfinite(second) & (np.abs(first) > 0)
        if name in devices.QUANTITIES:
            both &= conducting
        difference = np.max(np.abs(second[both] / first[both] - 1))
        print(f"largest difference in {name:10s} {difference:.2e}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    main()
