# LNA

The LNA is the gm-boosted transimpedance amplifier of "A Low-Power CMOS Low Noise Amplifier for Space-based Low-frequency Radio Astronomy", redrawn for SKY130's low-threshold devices on a 1.2 V rail. The antenna drives the inverting input `in`, and a feedback network from `fb` to `in` sets the gain and the band. This note describes the first cut, whose sizes are the design values of the architecture with the changes that simulation after extraction called for. It is not sized against the rows yet, and the rows it misses are listed at the end.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `in` | input | antenna, inverting input of the amplifier |
| `out` | output | amplifier output, drives the 1 pF load |
| `fb` | input | far end of the feedback network, tied to `out` outside the block |
| `vtune` | input | gate of the feedback device, 1.2 V in every bench |
| `ibias` | input | reference current sunk from `vdd`, 10 uA at 27 C and proportional to absolute temperature |

## Circuit

All bias currents are mirrored from `ibias`. An nfet diode takes the reference, a second nfet passes half of it to a pfet diode, and the pfet mirror feeds the first-stage tail at 22.5 times the reference, so the pairs' current follows absolute temperature as the reference does.

The first stage is a complementary pair that reuses its current. The pfet input pair M1 and M2 is DC-coupled to `in` and to `vcm`. The nfet boost pair Mb1 and Mb2 carries the same current into the same outputs X and Y, and its gates are AC-coupled to `in` and `vcm` through 4 pF MIM capacitors, about ten times its gate capacitance. The boost pair's tail is split into two halves whose gates sit on X and Y. A common-mode rise at X and Y raises the tail current and pulls them back down, while a differential signal cancels in the tail. This loop needs no separate amplifier, and it sets X and Y at the gate voltage that the tail needs for its current. A MIM capacitor from each of X and Y to `vss` sets the crossover of this loop below the pole at the tail node.

The second stage reads X and Y differentially. M6 on Y pulls `out` down. M5 on X carries a quarter of M6's current into a pfet diode, which a 1:4 mirror M8 copies into `out`. Both halves reach the output with the same gain, so the tails' noise and the common-mode loop cancel there, as the design review's finding R2 asks. The second stage's current is set by the width ratio of M5 and M6 to the tail halves, which share their gate voltage, so it follows the first stage. Miller compensation runs from `out` to Y through Cc and the nulling resistor Rc.

The feedback network has Mf, an nfet 0.42 um wide and 10 um long in triode with its gate at `vtune`, in parallel with Rz in series with Cf. Cp across Rz adds the phantom zero that holds the phase margin against the antenna's resistance and the input capacitance. The gain in the band is Ca/Cf with Cf near 3.1 pF.

`vcm` is half the reference current through a high_po resistor, which gave 0.28 to 0.32 V at -40 C and 0.52 to 0.61 V at 120 C in the operating points after extraction. The pfet tail then keeps at least 0.2 V, which at ss and sf, 120 C, is less than it needs to stay saturated, as the model's check in `doc/model.md` finds. It is filtered by a bias resistor and an 8 pF MIM capacitor. The boost pair's gates get their DC from `vbn`, a replica of the boost pair's gate-source voltage on top of a resistor, through the same kind of bias resistor. Each bias resistor is a subthreshold pfet whose gate follows a replica diode that carries 20 to 40 nA mirrored from `ibias`, so its conductance is set by that current and by the width ratio. On the schematic it measured 29 Mohm at fs and 120 C, 410 Mohm at sf and 120 C, 400 Mohm at tt and 27 C, and 0.8 to 0.9 Gohm on the boost gates at ss and sf, -40 C. On `vcm` at those two cold points it was 170 and 830 Gohm, since `vcmr` is then too low for the replica's current sink, but the leakage there is small too. We use this in place of the usual pseudo-resistor, whose resistance spans five decades over corners. After extraction, the junction leakage of the bypass switches at 120 C pulled the pseudo-resistor nodes 0.4 V off and stopped the amplifier at sf and 120 C. The same leakage moves the new bias nodes by a few millivolts.

## Start-up

The bias resistors would charge their capacitors in milliseconds, or in seconds when cold, so a power-on bypass shorts each of them while the block starts. The bypass is opened by a timer, a 6 pF capacitor charged through a pfet 0.42 um wide and 20 um long from the bias mirror, and read by an inverter. The timer runs only once the reference current exists, so a late reference cannot open the bypass before the bias has settled. It runs long enough for the output to settle from its start-up swing through Mf, whose time constant Rf (Ca + Cf) is 10 to 95 us over the 15 points as the lower band edge shows, so `in` has reached its final value when the boost gates are released. The startup bench holds `ibias` at zero for the first 100 us, which is the longest start-up delay we allow the reference generator, and its settle time waits for `out`, `vcm` and the difference of the boost gates.

A first version also shorted Mf during the bypass. That made the amplifier a follower with a feedback factor near one, and it oscillated at ff and -40 C until the bypass opened, so the switch was taken out.

The output settles through Mf whether the timer runs long or short, so the startup row alone can't see a timer that opens late or never. A timer charged through two 20 um pfets in series opened the bypass at 557 to 640 us instead of 322 to 356 us, and the startup figure did not move. The startup bench therefore also prints `release_us`, the time after the supply ramp at which `por` last falls through half the supply and opens the bypass, and the project's own row `release_us` holds it to the start-up limit at every point. A `por` that never rises, or is still high when the run ends, leaves the bench without a figure, and the row fails. On the schematic at tt and 27 C, the committed timer opens at 324 us and one with 27 capacitor units in place of 6 at 1141 us, which the row fails.

## Common-mode loop

The first stage's common-mode loop is closed inside the block, so two benches of the project's own judge it on the extracted netlist. The `cmloop` bench breaks it at the tail gates and reads its phase margin, which its own row `cm_phase_margin` holds at 55 degrees. The `cmkick` bench leaves it closed, puts 30 fC on X and on Y at once in a 0.1 ns pulse from the block's own operating point, and times with a 20 ps step how long their common mode takes to come back within 5% of the kick's largest swing. The row `cm_kick_us` holds that time to 4 ns, which is what a two-pole loop with 55 degrees takes at 157 MHz, the lowest crossover that `cmloop` reads. A loop that is slow or badly damped fails it, but between about 46 and 55 degrees only `cm_phase_margin` catches a loop, since the settling time does not fall steadily with the margin. The pulse comes from two current sources that the bench adds inside a copy of the subcircuit. An `.ic` on X and Y would hold them while the operating point is solved, which opens the amplifier's loop through X and Y.

A margin is read only from a loop that starts its sweep with negative feedback. `crasize.measure` takes that to be a phase between -120 and +30 degrees at the first frequency, for the stb and cmloop benches alike, and fails a loop that starts outside it. After extraction the amplifier's loop starts at +0.9 to +16.8 degrees at 100 Hz, and the common-mode loop at -1.8 to -95.4 degrees at 1 kHz, the most lag at ff and 120 C. A loop with positive feedback starts near 180 degrees, or near +90 with a pole below the start. The window is wider than "positive and real" because the common-mode loop has a pole below 1 kHz at ff and 120 C.

That pole is not understood yet. Broken at the tail gates at ff and 120 C, the common-mode loop reads T of about -1720, a phase of 180 degrees, from 1 mHz up to about 300 Hz, and about -945 with the loop broken by a voltage source in place of the probe. A break inductor of 1e9 or 1e12 H in place of 1e6 H changes nothing, so the probe is not the cause. The open loop may have a pole in the right half-plane there, in which case a margin read from 1 kHz up does not show its stability. It was seen at ff and 120 C only, in a run outside the benches, and the closed loop settles in the `cmkick` and startup benches at every point.

## Layout

The layout is drawn by the Magic Tcl generator in `designs/lna/layout/` from the sizes file, with the kit's device generators for every transistor, MIM capacitor and resistor. The two pairs sit at the centre. The pfet input pair is a common-centroid array, ABBA over BAAB, with dummy fingers at the row ends, in its own n-well inside an n+ ring tied to `vdd`. The boost pair is drawn the same way inside a p+ ring tied to `vss`. Tap strips between the rows of each array keep every device within the latch-up distance of a tap. The MIM capacitors fill a row above and a row below, and the single devices stand in two rows between them and the pairs. Every pin and the probed nets `vcm`, `gb1`, `gb2`, `x`, `y` and `out` are labelled on metal 2.

Each resistor is drawn as a chain of equal segments, and the netlist writer writes the same chain, since every segment carries the resistance of its two heads. Drawn as one resistor in the schematic and as twelve in the layout, Rz came out 15% high after extraction, and the gain stepped up above the Rz Cf corner as in the review's finding R4.

The sizes reach the layout only through the netlist writer, which checks them against the kit and writes them to `build/lna/sizes.tcl` for the generator. The generator refuses to run on a missing file or on one older than a change of the sizes file. The limits are read from the kit under `$PDK_ROOT` at each run.

| Device | Limit |
|---|---|
| nfet_01v8_lvt | L from 0.15 um to below 20.2 um, finger width W/nf from 0.42 um to below 1010 um |
| pfet_01v8_lvt | L from 0.35 um to below 20.2 um, finger width from 0.42 um to below 1010 um |
| MIM unit | each side from 2 to 30 um |
| high_po resistor | the widths 0p35, 0p69, 1p41, 2p85 and 5p73, at least 0.5 um a segment |
| `nf`, `m`, `segments` | whole numbers of at least 1 |

The transistor limits are the edges of the kit's model bins, which ngspice picks by finger width under the kit's settings. We found that by running single devices across the edges. Below 0.26 um the kit's generator moves every other gate contact under the diffusion, so the generator draws such fingers at the pitch of a 0.26 um gate and keeps their length. A resistor may have an odd number of segments, and a riser brings its far end to the top edge. The pairs' arrays take only finger counts that are multiples of 8, and the generator refuses any other with a message naming the device. A test builds fifteen variants of the sizes at these limits in copies of the project and holds each to DRC and LVS, or to the generator's refusal.

## Results

These figures come from `signoff run signoff/lna.toml` on the sizes committed with this note, after Magic extraction with wiring capacitance. Binding rows are judged at the five corners at -40, 27 and 120 C, and the mismatch rows on 30 samples at tt and 27 C.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_mid | at least 20 dB | 21.17 dB | ff, -40 C | met |
| band_low | at most 0.3 MHz | 0.247 MHz | sf, -40 C | met |
| band_high | at least 30 MHz | 30.01 MHz | ss, 120 C | met |
| noise_1mhz | at most 4 nV/rtHz | 5.07 nV/rtHz | fs, 120 C | missed |
| noise_10mhz | at most 4 nV/rtHz | 4.83 nV/rtHz | fs, 120 C | missed |
| supply_current | at most 400 uA | 396.8 uA | fs, 120 C | met |
| phase_margin | at least 55 deg | 55.27 deg | ff, -40 C | met |
| startup | at most 1000 us | 321 us | ss, 120 C | met |
| cm_phase_margin (own row) | at least 55 deg | 72.2 deg | ff, -40 C | met |
| gain_mid_mc | at least 20 dB | 22.55 dB | sample 14 | met |
| band_low_mc | at most 0.3 MHz | 0.146 MHz | sample 28 | met |
| band_high_mc | at least 30 MHz | 38.1 MHz | sample 10 | met |
| noise_1mhz_mc | at most 4 nV/rtHz | 4.28 nV/rtHz | sample 28 | missed |
| noise_10mhz_mc | at most 4 nV/rtHz | 4.18 nV/rtHz | sample 28 | missed |
| supply_current_mc | at most 400 uA | 302.1 uA | sample 13 | met |
| phase_margin_mc | at least 55 deg | 61.3 deg | sample 20 | met |
| noise_1mhz_stretch | at most 2 nV/rtHz | 5.07 nV/rtHz | fs, 120 C | missed, stretch |
| noise_10mhz_stretch | at most 2 nV/rtHz | 4.83 nV/rtHz | fs, 120 C | missed, stretch |
| dynamic_range | at least 70 dB | 58.0 dB | ss | missed, stretch |

The noise rows are met only at -40 C, where the worst point is 3.86 nV/rtHz at 1 MHz. At 27 C they lie between 4.05 and 4.26 nV/rtHz, and at 120 C between 4.67 and 5.07. They are left to the sizing of a later release. The upper band edge at ss and 120 C and the phase margin at ff and -40 C pull against each other through Cc and Cp, and Cp was trimmed until both held. Their margins are 0.05% and 0.3 degrees, so any change that adds capacitance at `in`, X or Y is likely to break one of them.

The block measured 47,500 um2 in that run and 51,553 um2 since the layout changes for wire resistance. DRC is clean in KLayout's deck and in Magic's full rules, and LVS matches.

## Planted faults

| Fault | Must fail | Result |
|---|---|---|
| Mf with four times its W/L | band_low | caught |
| boost pair at a tenth of its width | noise_1mhz | not judged, since the row fails without the fault |
| boost pair at a tenth of its width | noise_10mhz | not judged, since the row fails without the fault |

The boost-pair fault keeps 3 um fingers, eight of them. It was written so when the layout generator seemed to draw a broken pair with 0.5 um fingers. That failure could not be reproduced later, neither on the present generator nor on the one of the fault's commit, and the boost pair with 0.42 um fingers is now one of the layout variants that pass DRC and LVS. The fault was not redrawn, since its rows can't be judged while the noise rows fail. We ran the noise bench on the extracted faulty layout with `signoff sim`, outside the sign-off run. At -40 C, the only temperature where the design meets the noise rows, it raised the worst noise at 1 MHz from 3.86 to 4.07 nV/rtHz and at 10 MHz from 3.75 to 3.85 nV/rtHz, both at sf. So it would be caught on the 1 MHz row and missed on the 10 MHz row, as the review's finding R12 expects of a thin catch.

## Extraction with wire resistance

Since commit 84f8af1 the block is signed off on Magic's extraction with wire resistance. To hold the rows on it, the vss pin moved to where its trunk meets the middle channel, the trunks of gb1, gb2, in and vcm rise at the pairs' straps, the vcm filter and Cb1 lie under those straps, the low-impedance and boost-gate nets run on double tracks with a via on each, por and porb never run beside in, vcm, gb1, gb2, x or y, and the tap strips inside the pair rings are strapped in first metal. Cf's bottom plate moved from nrz to fb, which raised the upper band edge at ss and 120 C from 27.5 to 29.7 MHz, and Rc was trimmed from 8.86 to 15 um, which raised it to 32.0 MHz and the phase margin at ff and -40 C from 55.6 to 56.3 degrees. `doc/noise.md` gives the noise before and after.

In `signoff run signoff/lna.toml` on commit 84f8af1 with this extraction, every binding row but the noise rows is met. The worst figures are 21.19 dB gain at ff and -40 C, 0.252 MHz lower band edge at sf and -40 C, 32.0 MHz upper band edge at ss and 120 C, 397.9 uA at fs and 120 C, 56.3 degrees at ff and -40 C, 318 us start-up at ss and 120 C, and 75.5 degrees of common-mode margin. The noise is 5.25 and 4.98 nV/rtHz at fs and 120 C, and 4.46 and 4.37 nV/rtHz on the worst mismatch sample. The results table below is from the earlier capacitance-only sign-off. A later whole run on 8 cores, with the rows `release_us` and `cm_kick_us` added, gave the same figures for the locked rows to the digits given here, `release_us` from 221 to 537 us with the latest at ss and -40 C, and `cm_kick_us` from 1.61 to 2.32 ns with the longest at ss and -40 C.

The benches run under KLU except the noise decks, which ngspice refuses under it, and the startup bench's operating point. Each shortened bench was run against its long form at fs and 120 C on the same netlist. The figures agreed to 0.001% for ac, stb, op, noise and startup, and dr gave 55.12 against 55.08 mV and 65.456 against 65.454 dB. `.ci/run` on a clean clone of commit 84f8af1, restricted to 2 cores with taskset, passed in 35 min 14 s.

## Run time

A bench run on the extracted netlist spends its time in three places. ngspice takes 4 to 6 s to load the kit's models and expand the 523 devices and 11,000 wire resistors of the netlist. The operating point came next. Newton's iteration fails from zero on this netlist, and ngspice falls back to gmin stepping. In runs of the noise deck by hand at the 15 points, without the kit's ngspice settings, that took 450 to 3200 iterations, 10 to 70 s a run in the default solver, which the noise bench and the startup bench's operating point must use. The rest is the transients of the startup, dr and cmkick benches.

### Operating-point guesses

`benches/lna/nodeset.spice` gives `.nodeset` guesses for 23 labelled nets, and every bench includes it. With them, `signoff sim signoff/lna.toml noise` found every operating point without gmin stepping, at the 15 points and the 30 mismatch samples, and its noise at 1 and 10 MHz stayed within 0.04% of the last sign-off run without them. The guesses lie between the operating points at -40 C, where convergence is hardest. The net `pb` is left free, since each value of it that converged at sf and -40 C failed at fs and -40 C, and the other way round. A run that misses the guesses falls back to gmin stepping and is only slower. Under KLU, a guess on a net that the netlist lacks stops the run, so a renamed net can't go unseen. A test runs the noise bench on the schematic netlist at ss and -40 C with and without the guesses. ngspice steps gmin only without them, and the two results agree within 1e-4.

Under `uic` ngspice starts a transient from the guesses, so the startup bench also sets an `.ic` of 0 on each guessed net. An `.ic` counts only in a transient's own operating point, which `uic` skips, so the start from rest is kept and the bench's `op` still uses the guesses. Over the 15 points the start-up figure moved by at most 0.5 us (112.91 to 112.42 us at ss and -40 C) and `release_us` by under 0.01 us.

### Shorter benches

The noise bench runs `.noise` at 1 and 10 MHz alone, the only frequencies that its rows read. The dr bench lost its steps of 4 to 16 mV, so after the 1 mV reference its ladder starts at 20 mV and its transient lasts 24 us in place of 32 us. Its noise is swept from 0.3 to 30 MHz, the span that it integrates. The gain of a step depends a little on the steps before it, since a large swing pumps the boost-gate bias (review finding R19), so the short form was run against the long one at all five points on the same netlist. `p1db_mv` read 30.12 against 29.43 at ss, 35.66 against 35.55 at sf, and within 0.02% at tt, fs and ff, and `dr_db` moved by at most 0.2 dB. A step of 16 ns in place of 8 ns would have halved the transient again, but it read `p1db_mv` 0.4 to 3.4% low at the five points and was not taken.

### Time by bench

The table gives the processor time of `signoff sim signoff/lna.toml BENCH` for each bench, user and system time together, restricted with taskset to 2 cores of this machine that no other work used, on commit 3b68c45. Each figure includes one extraction with wire resistance, which `signoff run signoff/lna.toml --only drc,lvs,pex` alone took 21 s of. The earlier figures are the sums of single runs from the files' times in `.ci/run` on commit 243c84c.

| Bench | Runs | Processor time (s) | Earlier (s) |
|---|---|---|---|
| ac | 45 | 211 | 534 |
| noise | 45 | 128 | 1219 |
| op | 45 | 89 | 410 |
| stb | 45 | 338 | 953 |
| startup | 15 | 342 | 885 |
| dr | 5 | 265 | 709 |
| cmloop | 15 | 83 | 292 |
| cmkick | 15 | 175 | 330 |

`.ci/run` on a clean clone of commit 3b68c45, with the distribution's Python, an empty HOME and 2 cores that no other work used, passed in 24 min 44 s. Other work ran on the machine's other cores meanwhile. The tests took 4 min 39 s, the spec check 751 s and the fault entries 149 s. On commit 243c84c it had taken 59 min 25 s, with 2697 s for the spec check and 315 s for the fault entries.
