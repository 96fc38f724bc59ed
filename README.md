# crasize

crasize sizes analog blocks in SkyWater's SKY130 process from a written specification. It works with the low-threshold devices nfet_01v8_lvt and pfet_01v8_lvt on a 1.2 V supply, for the receiver front ends of a nanosatellite radio-astronomy payload that observes from 0.3 to 30 MHz. Its first block is the gm-boosted transimpedance LNA of "A Low-Power CMOS Low Noise Amplifier for Space-based Low-frequency Radio Astronomy", driven by that paper's dipole model.

## Commands

Set up and run the main job, which builds the LNA's netlist and layout and signs it off:

    make setup signoff

Set up and pass the tests, which is what CI runs after it has installed the system's packages:

    make setup test

`make setup` makes a virtual environment in `.venv` with the first `python3` on the path and installs crasize and its test tools there. Every later step runs from it. On Debian the environment needs the package `python3-venv`, which `.ci/run` installs where it is missing. `make test` runs pytest, builds every netlist and layout from source, builds the gm/ID tables, runs the model's saturation check and its comparison with ngspice, runs `signoff run signoff/lna.toml` whole and prints `signoff/pending`.

The gm/ID tables are built alone with

    make tables

and `make plots` draws them into `build/plots/`. How they are made and checked is described in `doc/tables.md`. `make model` prints the model's predictions at every point of the specification with its saturation check, and `make compare` holds the model to ngspice. Both are described in `doc/model.md`.

The LNA's sizes come from two commands, which need the tables and are described in `doc/sizing.md`:

    python3 -m crasize size lna
    python3 -m crasize refine lna --start build/size/lna/sizes.toml

The first sizes the LNA from the specification and the tables into `build/size/lna/sizes.toml`. The second refines a sizes file by batch ngspice on the schematic at the points of `designs/lna/refine.toml` and writes `build/refine/lna/sizes.toml`, which a whole sign-off confirms before it replaces `designs/lna/sizes.toml`. `python3 bench/refine_benchmark.py` counts the evaluations that the refinement and Optuna's TPE need.

## Tools

| Tool | Used for |
|---|---|
| ngspice | every simulation, with the kit's models under `$PDK_ROOT/sky130A` |
| NumPy, tqdm, Matplotlib | tables, progress bars, plots |
| SciPy, Optuna, cmaes | the refinement's Nelder-Mead, TPE and CMA-ES |
| Magic | layout generation, DRC, extraction |
| Netgen | LVS |
| KLayout | DRC with the kit's deck |
| `signoff` | the project's sign-off |

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

## Specification

The locked specifications are `signoff/lna.limits.toml` and, for the brown-out monitor of the next release, `signoff/bom.limits.toml`. Both are copies of the lock that are never edited here, refreshed with `rsync -rl --exclude pending ../shared/lock/ .`. The project's sign-off configuration `signoff/lna.toml` includes the first and names the netlist, layout, benches and planted faults. Device sizes live only in `designs/lna/sizes.toml`. The netlist writer checks them against the kit's model bins and device generators and refuses any size outside them. The layout generator reads them only as the writer has checked them, from `build/lna/sizes.tcl`.

The design is described in `doc/lna.md`, and the findings of the design review are tabled in `doc/design_review.rst`.
