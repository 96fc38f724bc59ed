# Device tables

crasize sizes from gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt that it builds itself from ngspice sweeps of the kit's models. This note describes how the tables are made, what they hold, how they are looked up and what they cost to build.

## Sweeps

One ngspice deck makes one table, for one device at one corner and one temperature. The deck holds every length as its own instance, 10 um wide in two 5 um fingers, on shared gate, drain and bulk sources. Each drain has a 0 V sense source and a 1 Ohm current-controlled voltage source for `.noise`. At each VSB the deck runs a nested `.dc`, VGS inside VDS, and reads the operating point of every instance through its `@m` vectors. It then runs `.noise` at 1 and 10 MHz for every instance at each point of a coarser grid. A pfet is swept with its source at ground and negative gate, drain and bulk-to-source voltages, and its table is kept in magnitudes (VSG, VSD, VBS).

| Axis | nfet_01v8_lvt | pfet_01v8_lvt |
|---|---|---|
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 2.2, 3, 4 | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| VSB (V) | 0, 0.2, 0.4, 0.6 | same |
| VGS (V) | 0 to 1.2 in 10 mV steps | same |
| VDS (V) | 0 to 1.2 in 25 mV steps | same |
| VGS for noise (V) | 0 to 1.2 in 50 mV steps | same |
| VDS for noise (V) | 0.1 to 1.2 in 100 mV steps | same |
| Corners | tt, ss, ff, sf, fs | same |
| Temperature (C) | -40, 27, 120 | same |

The lengths 1.5 and 3 um were added to both devices, and 2.2 um to the nfet, where a lookup between the earlier lengths missed the simulation by more than a few percent (see Accuracy between lengths below). The nfet's current and noise bend sharply in the first 0.2 um above the kit's bin edge at 2 um, which is why its axis holds 2.2 um.

The decks load the kit's combined model library, `libs.tech/combined/sky130.lib.spice`, at the corner's section, and set `gmin` to 1e-15 S because the default 1 pS is more than a device conducts in weak inversion. The sweep devices carry no diffusion areas, as in the schematic netlist, so Cdb holds no area junction.

Every deck runs under the kit's own ngspice settings, `set ngbehavior=hsa` and `set ng_nomodcheck`. `crasize/devices.py` reads them from the kit's `libs.tech/ngspice/spinit`, and `crasize/spice.py` writes them into each run folder's `.spiceinit`. Without them the kit's models read `nf` differently than in the kit's own mode, which is the mode that sign-off simulates in. In an `.op` on this machine of a pfet_01v8_lvt of 45 fingers, 225 um wide and 1 um long, at tt, 27 C and VSD = 0.6 V, the current without them was 19% lower at VSG = 0.5 V and 5.5% lower at VSG = 0.7 V.

The pfet is swept up to VSB = 0.6 V, as the nfet is, because the source of the LNA's input pair falls more than 0.4 V below its bulk at ff and -40 C. This departs from the crasize architecture, section Device tables, which gives 0, 0.2 and 0.4 V for the pfet.

The decks are run by `crasize/spice.py`, one ngspice process with one thread a deck, each worker in its own run folder under `build/spice/`. A deck that exits non-zero, prints an error, or leaves an output missing, short, garbled or not finite stops the build with an error that names the deck. A table is written under a temporary name and renamed when whole.

## Quantities

Each table is a compressed NumPy archive in `build/tables/`, named like `nfet_01v8_lvt_ss_m40.npz`. It holds its axes, the device, kit, corner, temperature, ngspice version, sweep width and finger count, and the command that made it. `Table.load` refuses a table whose device, corner or temperature differ from its name, whose kit, width or finger count differ from the standard sweep's, whose VSB, VDS and VGS axes are not the sweep's, or whose lengths run outside the device's axis. An axis that is not a list of finite numbers is refused with its name. Every quantity is an array over L, VSB, VDS and VGS (or the noise grid's VDS and VGS), normalised by the total width W.

| Name | Quantity | Unit | From the kit's operating point |
|---|---|---|---|
| `id_w` | ID/W | A/um | `id` |
| `gm_id` | gm/ID | 1/V | `gm` |
| `gds_id` | gds/ID | 1/V | `gds` |
| `gmb_id` | gmb/ID | 1/V | `gmbs` |
| `vt` | threshold voltage | V | `vth` |
| `cgg_w` | Cgg/W | F/um | `cgg` + `cgso` + `cgdo` + `cgbo` |
| `cgs_w` | Cgs/W | F/um | -`cgs` + `cgso` |
| `cgd_w` | Cgd/W | F/um | -`cgd` + `cgdo` |
| `cdb_w` | Cdb/W | F/um | `cdd` + `cgdo` + `capbd` less Cgd |
| `ft` | gm/(2 pi Cgg) | Hz | |
| `sid_1mhz`, `sid_10mhz` | drain noise current density over W | A²/Hz/um | `.noise` output |
| `svg_1mhz`, `svg_10mhz` | input-referred noise voltage density times W | V²um/Hz | `.noise` input-referred |

The intrinsic capacitances that the kit reports (`cgg`, `cgs`, `cgd`) leave out the overlap capacitances, which the kit reports apart. We add them back, and at the bias points of the checks below an `.ac` of the gate current agrees with Cgg/W within 1%.

## Lookup

`Table.lookup(name, gm_id, l, vds, vsb)` takes gm/ID as the independent variable, as in the gm/ID starter kit. Along VGS it follows gm/ID down from its peak, finds the two grid points that bracket the requested value, and interpolates linearly in the logarithm of the current density between them. ID/W and the noise densities are interpolated as logarithms. Between drain voltages and bulk voltages the lookup is linear. A point outside the table raises an error and is never extrapolated. The name `vgs` gives the gate voltage at that gm/ID. `Table.at_bias` reads a quantity at a given VGS in the same way, with the bias axes in place of gm/ID.

Between two lengths both lookups take each quantity as a power of L, interpolating its logarithm linearly in log L. This is exact for a current density that goes as 1/L and for a gate capacitance that goes as L. A quantity that is not positive at both lengths is interpolated linearly in log L instead. At a length of the table the lookup reads that length alone.

A table may hold only some of the device's lengths, as the tests' small tables do. It is read at its own lengths and between two lengths that are neighbours on the device's axis, and refused between any others. A table built with `--length 0.15 --length 4` therefore gives what the full table gives at 0.15 and 4 um and refuses every length between them, where it used to interpolate across the missing lengths.

At 120 C the weak-inversion end of the table is cut by the VGS grid, which starts at 0 V. At VSB = 0, VDS = 0.6 V and L = 0.5 um, the largest gm/ID in the full table set built by `crasize tables` on this machine is then 21.6/V for the nfet at tt and 14.7/V for the pfet at fs. At -40 C the nfet reaches 36.7/V at tt, and the pfet 35.3/V at tt and 34.6/V at fs. A size that needs more at 120 C is refused by the lookup.

## Commands

| Command | Result |
|---|---|
| `crasize tables` or `make tables` | every table, into `build/tables/` |
| `crasize tables --device D --corner C --temp T --length L --jobs N` | a part of the set, each option repeatable |
| `crasize plot tables` or `make plots` | gm/ID against ID/W, fT against gm/ID and gm/gds against gm/ID for both devices at the three temperatures, into `build/plots/` |
| `make test-tables` | the two small tables that the tests read, `tests/cases/tables/`, at L = 0.5 um, tt and 27 C |

CI builds the full set with `make tables`, since the LNA model's saturation check reads every corner and temperature. The tests read the committed small tables. Two tests build two-length tables of their own, the nfet at 0.5 and 0.75 um and the pfet at 1 and 1.5 um, and the model's tests build both devices at tt and 27 C for L = 0.35, 0.5 and 1 um. The LNA's sizes use only those lengths, so the model's tests read these tables at their own lengths. The tables that the tests must refuse are made from the committed ones by the changes listed in `tests/cases/tables/refused.toml`.

## Checks

Each quantity of both committed tables is held to a second simulation of the same device at a bias off the grid (VDS halfway between grid points, VSB = 0.1 V and the VGS that the lookup gives for the requested gm/ID). That simulation is written apart from the sweep deck. It takes ID from the drain source's current, gm, gds and gmb from differences of 1 mV, the capacitances from the imaginary part of the gate and drain currents in `.ac`, and the noise from its own `.noise` run. It runs under the kit's ngspice settings, as the sweeps do. The test allows 1 to 5% depending on the quantity. Run through the test's own helpers at its two points on this machine, the largest difference was 0.9% for both devices, in the noise current at 10 MHz for the nfet and in Cgs/W for the pfet.

In weak inversion the table's gm/ID is held to the hand limit 1/(n UT), with n read from the slope of log ID against VGS in the same table.

Two tests hold a lookup between lengths to the same second simulation, at gm/ID = 12/V, VDS = 0.6 V and VSB = 0. Run through the tests' own helpers on this machine, they gave the following differences of the table from the simulation.

| Table | L (um) | ID/W | gds/ID | Cgg/W | Allowed | Straight line in L, ID/W and gds/ID |
|---|---|---|---|---|---|---|
| nfet at 0.5 and 0.75 um | 0.6 | -1.1% | +1.5% | +0.4% | ID/W 4%, Cgg/W 2% | +1.6%, +2.4% |
| pfet at 1 and 1.5 um | 1.25 | +1.2% | -1.3% | +0.2% | ID/W and Cgg/W 2%, gds/ID 3% | +6.9%, +5.6% |

The last column is what the lookup gave before it took quantities as powers of L, so the pfet test fails on that lookup. The simulated gm/ID was within 1.1% of the 12/V asked for at both points.

## Accuracy between lengths

We chose the power of L from two comparisons. The first held the tables of the earlier axis (nine nfet and six pfet lengths, without 1.5, 2.2 and 3 um) to the second simulation of the tests at tt and 27 C, VDS = 0.6 V and VSB = 0. It took L = 1.22, 1.41 and 1.73 um between 1 and 2 um, and 2.45, 2.83 and 3.46 um between 2 and 4 um, each at the three VGS where gm/ID is about 8, 12 and 16/V, and read the table at the same VGS. The largest differences over these 18 points of each device were as follows.

| Between lengths, as | nfet ID/W | nfet gds/ID | nfet Cgg/W | pfet ID/W | pfet gds/ID | pfet Cgg/W |
|---|---|---|---|---|---|---|
| a straight line in L | 4.2% | 12.9% | 0.2% | 17.2% | 20.9% | 1.3% |
| a straight line in 1/L | 8.1% | 3.1% | 12.2% | 5.8% | 5.7% | 13.7% |
| a straight line in log L | 4.7% | 8.0% | 6.1% | 8.8% | 13.3% | 7.5% |
| a power of L | 4.7% | 4.2% | 0.4% | 8.8% | 4.3% | 1.2% |

ID/W is interpolated as a logarithm in every row. Only the power of L keeps Cgg/W, which goes as L, within about 1% while it also follows the current.

The second comparison covered every corner and temperature. Tables of 29 nfet lengths and 17 pfet lengths were built with `crasize tables --device D --length L ... --jobs 2` on two cores of this machine, holding the axis's lengths and the lengths between them (0.165, 0.2, 0.215, 0.23, 0.3, 0.42, 0.6, 0.87, 1.22, 1.41, 1.73, 2.1, 2.3, 2.45, 2.6, 2.83 and 3.46 um for the nfet, from 0.42 um for the pfet). At each length between two of the axis, the lookup from those two alone was compared with the table's own values there. The comparison took gm/ID from 5 to 25/V but no more than 80% of the curve's peak, VDS of 0.3, 0.6 and 0.9 V where it lies at least 0.1 V above 2/(gm/ID), and VSB of 0 and 0.4 V. The largest differences of `Table.lookup` over all corners and temperatures are tabled below.

| Device | L (um) | ID/W | gds/ID | Cgg/W | Sid at 10 MHz |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.15 to 0.18 | 9.1% | 7.4% | 0.6% | 17.5% |
| nfet_01v8_lvt | 0.18 to 0.25 | 10.3% | 24.4% | 0.5% | 16.2% |
| nfet_01v8_lvt | 0.25 to 0.35 | 1.0% | 13.7% | 0.2% | 6.5% |
| nfet_01v8_lvt | 0.35 to 1 | 2.1% | 1.4% | 0.3% | 5.9% |
| nfet_01v8_lvt | 1 to 2 | 1.0% | 1.6% | 0.1% | 3.5% |
| nfet_01v8_lvt | 2 to 3 | 2.7% | 1.9% | 0.1% | 5.6% |
| nfet_01v8_lvt | 3 to 4 | 0.5% | 0.8% | 0.1% | 1.4% |
| pfet_01v8_lvt | 0.35 to 1 | 8.7% | 4.5% | 1.2% | 10.2% |
| pfet_01v8_lvt | 1 to 1.5 | 3.5% | 3.2% | 0.5% | 9.6% |
| pfet_01v8_lvt | 1.5 to 4 | 1.3% | 0.7% | 0.2% | 5.1% |

From 1 to 4 um the straight line of the earlier axis had missed by up to 19% in ID/W and 16% in gds/ID for the nfet, and by 33% and 27% for the pfet. The pfet's largest differences in ID/W and noise lie at -40 C, mostly at gm/ID of 20 to 22/V. At short lengths the nfet does not follow a power of L. At gm/ID = 10/V and VDS = 0.6 V, its gds/ID times L falls by a third to a half from 0.15 to about 0.22 um and rises again towards 0.35 um. `Table.at_bias`, read at VGS from 0.2 to 1.2 V in 50 mV steps within the same limits of gm/ID and VDS, differed from 1 to 4 um by at most 3.4% in ID/W and 2.5% in gds/ID, and at shorter lengths by up to 18% in ID/W and 25% in gds/ID for the nfet and 16% in ID/W for the pfet. Where a close figure matters, a size between 0.15 and 0.35 um should take one of the axis's lengths.

## Noise of the two devices

The excess noise factor gamma = Sid/(4kT gm), from the full table set built by `crasize tables` on this machine at VDS = 0.4 V and VSB = 0, shows the nfet's drain noise at about 2.6 times the pfet's at the same gm/ID. The figures are at 10 MHz, with 1 MHz in brackets where flicker noise adds.

| Device | L (um) | gm/ID (1/V) | tt, 27 C | fs, 120 C | ss, 120 C |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35 | 14 | 1.74 (1.91) | 1.82 (1.89) | 1.79 (1.86) |
| nfet_01v8_lvt | 1 | 14 | 1.74 (1.78) | 1.78 (1.79) | 1.77 (1.79) |
| pfet_01v8_lvt | 0.5 | 14 | 0.70 (0.81) | 0.67 (0.71) | 0.67 (0.71) |
| pfet_01v8_lvt | 1 | 14 | 0.73 (0.76) | 0.68 (0.69) | 0.68 (0.69) |

## Build time

The full set is 30 tables of 284,592 bias points (nfet) or 189,728 (pfet) each, 233 MB in all. Measured with `time` on two cores of this 8-core machine while other work ran on the rest, `taskset -c 2,3 python3 -m crasize tables --jobs 2` took 245 s of wall time and 426 s of user CPU. The earlier axis of nine and six lengths took 212 s and 364 s in a run just before it, and 170 s of wall time in a run while the machine was quieter. One deck spends about 3.3 s loading the kit's models, as a lone `.op` of one device takes. An nfet deck at tt and 27 C took 15.5 s with the earlier nine lengths and 16.5 s with the twelve, run alone on one core.

`bench/tables_speed.py` builds the nfet table at tt and 27 C twice in one run, and was measured with the earlier nine lengths: by the batched sweep, and by one deck for each length and VSB whose control loop runs one `.op` at each bias point. Both use the same `.noise` loop and the same workers. Wherever ID/W exceeds 1 fA/um the two tables agree exactly in ID/W, Cgg/W and the noise, and within a relative 1e-7 in gm/ID.

| Workers | Batched sweep | One `.op` a point | Wall-time ratio | ngspice CPU ratio |
|---|---|---|---|---|
| 8 (`python3 bench/tables_speed.py`) | 11.4 s | 25.8 s | 2.3 | 17 |
| 2 (`taskset -c 0,1 python3 bench/tables_speed.py --jobs 2`) | 11.2 s | 91.0 s | 8.2 | 18 |

Each row is one run. Before the kit's settings were used, repeated runs on 8 workers gave 11.8 to 15.6 s for the batched sweep, so the wall-time figures are good to about a third. The batched table is one deck, so it runs on one core whatever the worker count, while the loop spreads its 36 decks over the workers. The CPU ratio is the cost that matters for a full build. A loop that started one ngspice process for each point would also pay the 3.3 s model load at every one of the 213,444 points, and was not run.
