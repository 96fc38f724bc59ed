# LNA sizing

The LNA's sizes are found in two steps. An analytical sizing sets the sizes that the noise, supply and gain-bandwidth budgets decide, from the specification and the gm/ID tables. A refinement by batch ngspice then starts from its result.

## Analytical sizing

`crasize size lna [--tables build/tables] [--out build/size/lna/sizes.toml]` reads the binding rows and their 15 points from `signoff/lna.limits.toml`, the gm/ID tables and the landed sizes file. It writes a whole sizes file, prints each device group's gm/ID, length, current and width, prints each predicted figure at its worst point beside its limit, and checks every device's saturation at the 15 points as described in LNA model, section Saturation. It exits 1 while a device is out of saturation, as `crasize model lna` does, and writes the file all the same.

### Method

The figures of this section come from a run on the sizes of 4ccc46b, which is what "landed" means here. The sizing reads whatever `designs/lna/sizes.toml` holds, so a run on the refined sizes gives other figures.


The sizes that the equations set are those that the refinement moves: both pairs' fingers and lengths, the tail and the split tail, Cb, Cv, the read-out, Cc, Rc, the bias resistors' length and the closed-loop gain G. Every other entry, the bias network, the resistors' widths and segments and the layout-only keys, is kept from `designs/lna/sizes.toml` in its order. Fingers keep the landed finger width, so the pairs stay 5 um a finger. Each size is snapped into the refinement's box, and the file must pass the netlist writer's checks of the kit's bins and the layout generator's rules before it is written.

The sizing works at two points. Noise and supply current are judged at fs and 120 C and the upper band edge at ss and 120 C, where the last sign-off put them. The steps are these.

1. G is the least gain whose Rz noise, 4kT Ra/G at the antenna, fits 15% of the noise target, held within 14 to 16. At 120 C this asks for more than 16, so G is 16. Cf is scaled to it with Rz, Cp and Mf's length, so that Rz Cf stays equal to Ra Ca.
2. The supply target is 400 uA divided by 1.03 and less 1%, 384.5 uA, since the project's rows judge the supply at 1.03 of the reference current. The kept bias network's current and the tail's current per finger are read from the model's operating point of the landed sizes.
3. The first stage gets what the supply leaves after the bias network and the second stage. Each half carries one current through M1 and Mb1, so the pairs' noise at the amplifier's input is 2 (Sid,p + Sid,n) I / ((1 - f)(gm/ID,p + k gm/ID,n) I)², where Sid per unit current is the tables' own `sid_1mhz` over ID/W, k is the boost gates' coupling through Cb and f is the part of `in` that `vcm` follows. Using the tables' noise rather than a textbook gamma matters, since they give the nfet about twice the pfet's drain noise per unit gm at the same gm/ID.
4. Every input pair of 80 to 160 fingers at the tables' lengths from 0.35 to 1 um, every boost pair of 24 to 96 fingers at the tables' lengths from 0.15 to 0.75 um and every Cb of 3 to 8 units is read from the tables at that current. Each pair's gm/ID follows from its current density. A candidate is kept where its input capacitance, half of M1's Cgs, its gate-bulk part, Cgd times the gain to X and Cb in series with the boost gate, stays under 1.3 pF. Its noise at the amplifier's input, the pairs' and the second stage's seen through the first stage's gain, is referred to the antenna by |1 + 1/G + Cin/Ca (1 + jω Ra Ca)|², and the least wins.
5. M1's source-gate voltage must fit a window at every corner at -40 and 120 C. Above it the pfet tail, between `vdd` and M1's source a VSG above `vcm`, leaves saturation when `vcm` is high. Below it M1 itself, between its source and X, leaves saturation when `vcm` is low. The window is read from the tables, with `vcm` from the kept bias network and X from the split tail, and M1 comes first because it carries the signal.
6. Cc is set from the gain-bandwidth that the band edge needs, (1 + G) times 1.08 times 30 MHz with G at the band point's high capacitors, with the first stage's current reaching `out` half through Cc at Y and half through the node at X, GBW = gm/4π (1/Cc + 1/Cx). The output pole, gm6/(CL + Cy + Cy CL/Cc), sets M6's current, and Rc = (1 + CL/Cc)/gm6 puts the nulling zero on it. M5 has the fingers that keep M8's current within four times its own, since the X side's noise counts by that ratio. M8's fingers over M7's single one set the mirror ratio, and M6 has M5's fingers times that ratio, so that Y sits at X.
7. The split tail sits at gm/ID = 14/V, and its width follows from the half current. Cv lets `vcm` follow `in` by 3%, from M2's and the boost gate's coupling. The bias resistors' length brings the boost gates' resistor noise down to 1% of the target, from the landed resistor's conductance at its bias.
8. The tail takes the fingers that the supply target leaves, as the model's operating point of the new sizes reads it.

The X path through the read-out mirror and an output pole near the crossover pull the band edge below GBW/(1 + G). The gain-bandwidth and the output pole are therefore scaled by the model's reading of the landed sizes at the band point, where the band edge is 0.56 of the simple estimate and the output pole 0.56 of the band edge.

### Budgets

The noise target is 0.95 of the 4 nV/rtHz limit at 1 MHz. It is shared as below at fs and 120 C.

| Contributor | Share of the target's power | Set by |
|---|---|---|
| Rz | 15%, asking for G above 16 | G |
| Both pairs and the second stage | the rest | the pairs' gm/ID, L and current, Cb |
| Boost-gate bias resistors | 1% | the bias resistors' length |
| Second stage, mirrors, Mf, `vcm` | 10% | the read-out mirror ratio, Cv |

The supply target leaves no room for the pairs' share. The pairs would need about 219 uA a half for it, against the 129 uA that the supply target leaves, so the noise rows at 120 C stay short, as the architecture's noise budget expected.

### Chosen sizes

The command `taskset -c 1 python3 -m crasize size lna`, on the full table set built by `crasize tables` on this machine, chose the groups below. Each gm/ID and current is the model's at fs and 120 C.

| Group | Device | gm/ID (1/V) | L (um) | Current (uA) | Fingers | W (um) |
|---|---|---|---|---|---|---|
| Input pair M1, M2 | pfet_01v8_lvt | 13.5 | 0.5 | 129.4 each | 136 | 680 |
| Boost pair Mb1, Mb2 | nfet_01v8_lvt | 17.5 | 0.25 | 129.4 each | 24 | 120 |
| Tail Mpt | pfet_01v8_lvt | 6.2 | 1 | 258.8 | 38 | 190 |
| Split tail Mta, Mtb | nfet_01v8_lvt | 14.5 | 0.5 | 129.4 each | 14 | 70 |
| Read-out M5 | nfet_01v8_lvt | 14.4 | 0.5 | 20.3 | 2 | 10 |
| Output M6 | nfet_01v8_lvt | 14.4 | 0.5 | 60.7 | 6 | 30 |
| Mirror M8 | pfet_01v8_lvt | 4.2 | 1 | 60.7 | 3 | 15 |

| Part | Landed | Sized | Reason |
|---|---|---|---|
| G (Cf) | 14.8 (4 units of 19.4 um) | 16 (4 units of 18.77 um) | Rz's noise |
| Rz, Cp side, Mf length | 49.68 um, 6.42 um, 10 um | 53.05 um, 6.21 um, 10.68 um | Rz Cf = Ra Ca |
| Cb | 4 units | 8 units | coupling k = 0.94 at 1.3 pF of input capacitance |
| Cv | 8 units | 11 units | `vcm` follows `in` by 2.8% |
| Bias resistors (pr) | 5 um | 9 um | boost-gate resistor noise |
| Cc side | 15 um | 14 um, 0.40 pF | gain-bandwidth of 883 MHz |
| Rc | 15 um | 7.5 um, 4.8 kOhm | nulling zero on the output pole |

The boost pair is narrow and short because the input capacitance binds. At 0.25 um its gate costs about 60% of what 0.35 um costs at the same gm/ID and current, and 8 units of Cb keep 94% of `in` on its gates.

### Predicted figures

The model's worst figure over the 15 points, from the same run:

| Row | Worst | At | Limit | Margin |
|---|---|---|---|---|
| gain_mid | 21.92 dB | ff -40 C | at least 20 dB | +9.6% |
| band_low | 0.238 MHz | sf -40 C | at most 0.3 MHz | +20.8% |
| band_high | 29.57 MHz | ss 120 C | at least 30 MHz | -1.4% |
| noise_1mhz | 4.68 nV/rtHz | ss 120 C | at most 4 nV/rtHz | -16.9% |
| noise_10mhz | 4.58 nV/rtHz | sf 120 C | at most 4 nV/rtHz | -14.4% |
| supply_current | 370.7 uA | fs 120 C | at most 400 uA | +7.3% |
| phase_margin | 55.9 degrees | ff 27 C | at least 55 degrees | +1.6% |

The model's run `crasize model lna` on the landed sizes gave 4.97 nV/rtHz at 1 MHz as its worst noise (sf 120 C), 30.73 MHz as its least band edge and 396.1 uA at fs and 120 C.

Every device is saturated at 13 of the 15 points. The pfet tail is 65 mV short of saturation at ss and 120 C and 48 mV short at sf and 120 C, against 85 and 67 mV for the landed sizes. No input pair in the box closes this, since `vcm` of the kept bias network rises to about 0.6 V at 120 C and M1 needs its drain voltage at -40 C. The noise at these two points is the worst of the 15, because the tail's current falls there.

### Against the model and ngspice

The sizing's own equations were compared with the model's `predict` and with ngspice on the schematic of the sized file. The ngspice figures come from `signoff sim signoff/lna.toml noise ac --corner tt,ss,fs --schematic -j 1`, run in a copy of the project at commit 4ccc46b with the sized file as `designs/lna/sizes.toml` and its netlist written by `make netlist`.

| Figure | Point | Equations | Model | ngspice, schematic | Equations over ngspice | Model over ngspice |
|---|---|---|---|---|---|---|
| Noise at 1 MHz (nV/rtHz) | fs 120 C | 4.80 | 4.44 | 4.57 | 1.05 | 0.97 |
| Upper band edge (MHz) | ss 120 C | 31.64 | 29.57 | 30.65 | 1.03 | 0.96 |
| Noise at 1 MHz (nV/rtHz) | tt 27 C | | 3.94 | 3.91 | | 1.01 |
| Upper band edge (MHz) | tt 27 C | | 40.4 | 46.2 | | 0.87 |

The equations' noise counts the pairs, the second stage and Rz, and leaves out the bias resistors, `vcm`, the mirrors and Mf, which the model puts at 2% of the power at fs and 120 C. On the schematic the upper band edge met its row at every corner and temperature run (least 30.65 MHz at ss and 120 C), the noise rows were missed at every corner run at 120 C, worst 4.65 nV/rtHz at 1 MHz at ss, and at 1 MHz also at ss and 27 C with 4.03 nV/rtHz, and the project's own row of the upper band edge at `vtune` = 0.95 V read 29.61 MHz at ss and -40 C against 30 MHz.

### What falls short

The noise rows at 120 C are out of reach inside the supply. The model puts the worst noise 17% over the limit, with the boost pair at 59% of the power and the input pair at 23%. The upper band edge sits within 1.4% of its limit in the model and the phase margin within 1.6%, so these two trade against each other in the refinement. The pfet tail's saturation at ss and sf, 120 C, needs a lower `vcm` at 120 C from the bias network, which the sizing keeps as landed. The schematic run also drew the mismatch rows' 30 samples at tt and 27 C, which the sizing does not judge. Their upper band edge was at least 42.12 MHz, and their noise at 1 MHz reached 4.06 nV/rtHz against 4, so the mismatch noise row is short too.

## Refinement

`crasize refine lna` runs the locked benches on schematic netlists of candidate sizes and keeps the candidate with the greatest score. Its points and extraction allowances are read from `designs/lna/refine.toml`, beside the sizes, so that every refinement can be repeated.

### Points and allowances

`crasize refine lna --points-from build/signoff/lna/report.json` writes the points file from a whole sign-off. It reads each row's figures at every point from `spec/values.csv` beside the report, and fails unless each binding row's worst there is the figure that the report gives. The points are each binding row's worst point after extraction, taken from the row with the least margin up, then tt at 27 C, then the next worst points of any row until there are six. Each figure's allowance is its extracted reading less the start's schematic reading at its row's worst point. The binding rows that the sign-off met, and those that the earlier points file lists, are listed as met, so that a row once met stays held. A row that some run of the sign-off left unmeasured has no figures there, and its allowance is kept from the earlier file.

The first points file was written from the sign-off of 4ccc46b, and runs A, B and D read it. Its points were fs 120 C (both noise rows and the supply current), ff -40 C (phase margin and gain), ss 120 C (upper band edge and start-up), sf -40 C (lower band edge), tt 27 C, and ff 120 C, where the noise and the supply current are next worst. The architecture names ss at -40 C for the sixth point. We kept the rule's choice, since the supply current at ff and 120 C read 396.6 uA against 400, while the upper band edge at ss and -40 C had 10.7% of margin. The committed file, which run E read, was rewritten from run D's sign-off and has the same six points. Both files' allowances are below.

| Figure | Allowance, sign-off of 4ccc46b | Allowance, sign-off of run D | Where |
|---|---|---|---|
| gain at 3 MHz | -0.018 dB | -0.015 dB | ff -40 C |
| lower band edge | +0.020 MHz | +0.020 MHz | sf -40 C |
| upper band edge | -0.234 MHz | -1.588 MHz | ss 120 C |
| noise at 1 MHz | +0.276 nV/rtHz | +0.286 nV/rtHz | fs 120 C |
| noise at 10 MHz | +0.250 nV/rtHz | +0.257 nV/rtHz | fs 120 C |
| supply current | +9.83 uA | +9.18 uA | fs 120 C |
| phase margin | -0.79 degrees | -2.09 degrees | ff -40 C |
| start-up | +1.69 us | +4.20 us | ss 120 C |

The allowance's schematic readings were checked against `signoff sim signoff/lna.toml BENCH --corner fs --schematic` on the sizes of 4ccc46b. Both gave 389.204 uA and 4.94126 nV/rtHz at fs and 120 C.

### Objective

Each candidate is scored by the least normalised margin, (figure - limit)/limit for a lower limit and (limit - figure)/limit for an upper one, over the binding rows and the project's rows `iref_*` and `wiring_*`, with each figure first moved by its allowance. A row is judged at every refinement point and parameter setting that its own corners, temperatures and `at` list allow. The rows that the points file lists as met are held, with the `iref_*` and `wiring_*` rows on their figures. A candidate that misses a held row scores that row's margin less 1, below every candidate that holds them all, so the search first restores what was met and then works on the rest. A candidate whose netlist is refused, whose run fails, or whose figure is missing or not a finite number scores -10, the worst margin.

### Search space

| Knob | Sizes moved | Range | Step |
|---|---|---|---|
| input_fingers, input_length | M1 and M2 | 80 to 160 fingers, 0.35 to 1.0 um | 8 fingers, 0.05 um |
| boost_fingers, boost_length | Mb1 and Mb2 | 24 to 96 fingers, 0.15 to 0.75 um | 8 fingers, 0.05 um |
| tail_fingers | Mpt, the first stage's current | 36 to 52 | 1 |
| split_tail_fingers | Mta and Mtb | 8 to 24 | 1 |
| boost_coupling_units | Cb | 3 to 8 units | 1 |
| vcm_filter_units | Cv | 6 to 16 units | 1 |
| readout_x_fingers, readout_y_fingers | M5, M6 | 1 to 4, 2 to 12 | 1 |
| mirror_fingers | M8 | 2 to 12 | 1 |
| compensation_side | Cc | 8 to 22 um | 0.5 um |
| zero_resistor_length | Rc | 4 to 30 um | 0.5 um |
| bias_resistor_length | the boost-gate and `vcm` bias resistors | 2 to 5 um | 0.5 um |
| gain | G, the antenna's typical capacitance over Cf's | 14 to 16 | 0.1 |

Fingers keep the start's finger width, and the pairs go in steps of 8 fingers, as their arrays are drawn. The bias resistors stop at 5 um, the landed length. The first refinement took them to 9.5 um, and its sign-off found that `vcm` then never settled after start-up at sf and -40 C, where it ended 14.6 mV from its operating point. The schematic settled there in 99 us. We take it for the hazard that the sign-off configuration notes beside gmin, that at -40 C the bias resistors conduct so little that a small leak moves `vcm`, made worse by longer resistors. This was not checked further. The gain knob scales Cf's and Cp's capacitance down by the ratio of the new G to the start's, and Rz's and Mf's lengths up by it, so that Rz Cf stays as in the start. Every candidate is snapped to these steps and cached, so a candidate met twice is simulated once and logged as a repeat.

### Optimisers

Nelder-Mead from SciPy starts from the start's sizes with a first simplex a sixth of each range wide, and evaluates one candidate at a time, its 48 bench runs spread over the workers. TPE and CMA-ES from Optuna ask for batches of `--batch` candidates. TPE's first candidate is the start, or a random one in the benchmark below, and CMA-ES is centred on the start with a spread of a sixth of each range. Seeds and the evaluation count are fixed, every evaluation is logged to `build/refine/lna/evaluations.csv` with its knobs and margins, and a progress bar shows the batch and the best score. The best candidate is written to `build/refine/lna/sizes.toml`, whose first line names the command.

### Runs

Every run below used Nelder-Mead with seed 1, on this machine with the tables built by `crasize tables`.

| Run | Command | Start | Points file | Evaluations, simulated | Best score, least row |
|---|---|---|---|---|---|
| A | `crasize refine lna --start build/size/lna/sizes.toml --evaluations 150` | `crasize size lna` | of the sign-off of 4ccc46b | 150, 69 | -0.2429, iref_noise_1mhz |
| B | `crasize refine lna --start build/refine/lna/sizes.toml --evaluations 10` | run A's best | of the sign-off of 4ccc46b | 10, 9 | -0.2351, noise_1mhz |
| C | as B with `--evaluations 60`, stopped after 35 | run A's best | rewritten from run A's sign-off | 35, 35 | -1.0301, iref_band_high |
| D | `crasize refine lna --evaluations 40` | the sizes of 4ccc46b | of the sign-off of 4ccc46b | 40, 33 | -0.3283, iref_noise_1mhz |
| E | `crasize refine lna --start build/refine/landed/sizes.toml --evaluations 40` | run D's best | rewritten from run D's sign-off | 40, 37 | -0.3309, iref_noise_1mhz |

Run A started from the analytical sizing with G at 16, Cb at 8 units and the boost pair at 24 fingers of 0.25 um. Its best candidate moved the split tail, M6, Cc, Rc, the bias resistors and G a little further. Its whole sign-off after extraction with wire resistance found the worst noise at 4.99 nV/rtHz at 1 MHz against 5.22 for 4ccc46b, but it lost three rows that 4ccc46b meets. The phase margin at ff and -40 C read 51.89 degrees, where the schematic and the allowance had put it at 56.5, and `vcm` did not settle after start-up, a supply dip or a power cycle at sf and -40 C. Extraction took 5.41 degrees of phase margin from this layout against 0.79 from the landed one, and it raised the upper band edge by 0.64 MHz where it had lowered it by 0.23. The allowances of the landed layout therefore do not hold for a layout this far from it. The sign-off of run B's candidate, with Cv at 13 units, was stopped before its spec check ended, once run A's had shown these losses, since a larger Cv only slows `vcm` further. Runs A and B let the bias resistors reach 20 um, and the later runs 5 um.

For run C the points file was rewritten from run A's sign-off, and its held rows were kept from the earlier file, so that phase margin, start-up and the rest stayed held. With 5.41 degrees to find at ff and -40 C and 0.64 MHz of band edge to give, none of its 35 candidates held every row, and it was stopped to free the machine for run D's sign-off.

Run D started from the sizes of 4ccc46b, whose layout the allowances describe. It moved the tail from 45 to 44 fingers, the split tail from 14 to 16 and Rc from 15 to 15.5 um, and the start's snap to the gain knob's grid took G from 14.98 to 15.0. Its sign-off met every row that 4ccc46b meets but the upper band edge, 29.75 MHz at ss and 120 C, where its schematic read 31.34. To find the cause, we built three copies of 4ccc46b that each took one of its changes and ran the ac bench after extraction at ss. At 120 C the upper band edge read 30.23 MHz with the split tail at 16 fingers, 31.78 MHz with the tail at 44 and 32.60 MHz with Rc at 15.5 um, against 32.33 MHz for 4ccc46b. At 16 fingers the layout generator draws the split tail in two pieces, where 14 fit in one, and we take the extra wiring on X and Y for the cause. It was not checked further.

Run E started from run D's best with the points file rewritten from run D's sign-off. Its best candidate only lengthened Rc from 15.5 to 20 um, which brings back the band edge. This is the refinement of record. Its sizes are `designs/lna/sizes.toml`, whose first line names the command, and the points file it read is `designs/lna/refine.toml`.

### Sign-off of the refined sizes

A whole `signoff run signoff/lna.toml` of run E's sizes, with the 15 points and 30 samples after extraction with wire resistance, ended SIGNOFF OPEN. DRC and LVS are clean, and every row that failed is on the pending list. Every row that 4ccc46b meets is still met, and `iref_supply_current` is met as well. The table gives the rows whose figures moved most.

| Row | Limit | 4ccc46b | Run E | Worst point of run E |
|---|---|---|---|---|
| band_high | at least 30 MHz | 32.33 MHz | 31.44 MHz | ss -40 C |
| phase_margin | at least 55 degrees | 55.86 | 57.55 | ff -40 C |
| supply_current | at most 400 uA | 399.04 uA | 383.84 uA | fs 120 C |
| iref_supply_current | at most 400 uA | 407.87 uA | 392.39 uA | fs 120 C, reference 3% high |
| iref_band_high | at least 30 MHz | 31.57 MHz | 31.69 MHz | ss 120 C, reference 3% low |
| iref_phase_margin | at least 55 degrees | 55.09 | 56.80 | ff -40 C, reference 3% high |
| wiring_phase_margin | at least 55 degrees | 56.10 | 57.78 | ff -40 C |
| noise_1mhz | at most 4 nV/rtHz | 5.22 | 5.25 | fs 120 C |
| noise_10mhz | at most 4 nV/rtHz | 4.96 | 5.01 | fs 120 C |
| vtune_band_high | at least 30 MHz | 29.18 MHz | 27.81 MHz | ss -40 C, `vtune` 0.95 V |

The figures of 4ccc46b for the `iref_*` and `wiring_*` rows come from `signoff sim` runs of its extracted netlist, those of the other rows and of run E from the two whole sign-offs. The refinement traded noise it could not win for the margins that it holds. `vtune_band_high`, which no refinement row judges, fell by 1.4 MHz and stays pending. The model's saturation check (`make model`) still finds the pfet tail 83 mV short at ss and 120 C and 66 mV short at sf and 120 C.

## Benchmark

`python3 bench/refine_benchmark.py` runs two searches in one process, on the same benches, points and objective: the binding rows at tt 27 C, ss 120 C and fs 120 C on the schematic, each figure moved by the allowance of `designs/lna/refine.toml`, with no row held. crasize starts from `crasize size lna` and refines by Nelder-Mead. Optuna's TPE starts from random candidates in the same box. Each search counts the simulated evaluations until a candidate meets every row. Where neither does, each is counted to the best score that both reach. The counts leave out the ngspice runs of the analytical sizing's model.

It was run as `python3 bench/refine_benchmark.py --evaluations 40 --jobs 3`, with seed 1, on the tree of this change before run E's sizes were installed. The sizing therefore read the sizes of 4ccc46b, and the allowances were those rewritten from run D's sign-off.

| Search | Start score | Best score | Every row met | Evaluations to a score of -0.2671 |
|---|---|---|---|---|
| crasize, sizing then Nelder-Mead | -0.2333 | -0.2090 | not within 40 | 1 |
| Optuna TPE from random candidates | -0.7718 | -0.2671 | not within 40 | 33 |

Neither search met every row within 40 evaluations, since the noise rows at 120 C are out of reach, as the sizing found. Both were short on noise at their best. At the best score that TPE reached, TPE needed 33 simulated evaluations and crasize 1, a ratio of 33. That ratio credits the analytical start alone, which already scored above TPE's best, and says nothing about the refinement's own speed.
