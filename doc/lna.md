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
| `vtune` | input | gate of the feedback device, 1.2 V nominal, tuning range 0.95 to 1.2 V |
| `ibias` | input | reference current sunk from `vdd`, 10 uA at 27 C and proportional to absolute temperature |

## Circuit

All bias currents are mirrored from `ibias`. An nfet diode takes the reference, a second nfet passes half of it to a pfet diode, and the pfet mirror feeds the first-stage tail at 22.5 times the reference, so the pairs' current follows absolute temperature as the reference does.

The first stage is a complementary pair that reuses its current. The pfet input pair M1 and M2 is DC-coupled to `in` and to `vcm`. The nfet boost pair Mb1 and Mb2 carries the same current into the same outputs X and Y, and its gates are AC-coupled to `in` and `vcm` through 4 pF MIM capacitors, about ten times its gate capacitance. The boost pair's tail is split into two halves whose gates sit on X and Y. A common-mode rise at X and Y raises the tail current and pulls them back down, while a differential signal cancels in the tail. This loop needs no separate amplifier, and it sets X and Y at the gate voltage that the tail needs for its current. A MIM capacitor from each of X and Y to `vss` sets the crossover of this loop below the pole at the tail node.

The second stage reads X and Y differentially. M6 on Y pulls `out` down. M5 on X carries a quarter of M6's current into a pfet diode, which a 1:4 mirror M8 copies into `out`. Both halves reach the output with the same gain, so the tails' noise and the common-mode loop cancel there, as the design review's finding R2 asks. The second stage's current is set by the width ratio of M5 and M6 to the tail halves, which share their gate voltage, so it follows the first stage. Miller compensation runs from `out` to Y through Cc and the nulling resistor Rc.

The feedback network has Mf, an nfet 0.42 um wide and 10 um long in triode with its gate at `vtune`, in parallel with Rz in series with Cf. Cp across Rz adds the phantom zero that holds the phase margin against the antenna's resistance and the input capacitance. The gain in the band is Ca/Cf with Cf near 3.1 pF.

`vcm` is half the reference current through a high_po resistor, which gave 0.28 to 0.32 V at -40 C and 0.52 to 0.61 V at 120 C in the operating points after extraction. The pfet tail then keeps at least 0.2 V, which at ss and sf, 120 C, is less than it needs to stay saturated, as the model's check in `doc/model.md` finds. It is filtered by a bias resistor and an 8 pF MIM capacitor. The boost pair's gates get their DC from `vbn`, a replica of the boost pair's gate-source voltage on top of a resistor, through the same kind of bias resistor. Each bias resistor is a subthreshold pfet whose gate follows a replica diode that carries 20 to 40 nA mirrored from `ibias`, so its conductance is set by that current and by the width ratio. On the schematic it measured 29 Mohm at fs and 120 C, 410 Mohm at sf and 120 C, 400 Mohm at tt and 27 C, and 0.8 to 0.9 Gohm on the boost gates at ss and sf, -40 C. On `vcm` at those two cold points it was 170 and 830 Gohm, since `vcmr` is then too low for the replica's current sink, but the leakage there is small too. We use this in place of the usual pseudo-resistor, whose resistance spans five decades over corners. After extraction, the junction leakage of the bypass switches at 120 C pulled the pseudo-resistor nodes 0.4 V off and stopped the amplifier at sf and 120 C. The same leakage moves the new bias nodes by a few millivolts.

## Feedback device and vtune

Mf's source and drain both sit at `vcm`, so its overdrive is `vtune` less `vcm` and its threshold, which the body effect of a source at `vcm` raises. The table gives its operating point at `vtune` = 1.2 V on the schematic at the 15 points, with the headroom of M1 and of the pfet tail. It comes from `signoff sim signoff/lna_study.toml feedback --schematic --at temp=-40,27,120`, which runs `benches/lna/feedback.sp` on the design of commit 1955987.

| Corner | Temperature | `vcm` | Mf VT | Mf VGS - VT | Rf | x | M1 VSD | M1 VDSAT | Tail VSD | Tail VDSAT |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.305 V | 0.559 V | 335 mV | 0.21 MOhm | 0.592 V | 0.302 V | 0.051 V | 0.306 V | 0.134 V |
| tt | 27 C | 0.409 V | 0.523 V | 268 mV | 0.39 MOhm | 0.566 V | 0.313 V | 0.072 V | 0.321 V | 0.183 V |
| tt | 120 C | 0.570 V | 0.477 V | 153 mV | 1.18 MOhm | 0.538 V | 0.343 V | 0.101 V | 0.319 V | 0.253 V |
| ss | -40 C | 0.320 V | 0.587 V | 293 mV | 0.27 MOhm | 0.613 V | 0.363 V | 0.048 V | 0.223 V | 0.124 V |
| ss | 27 C | 0.432 V | 0.552 V | 216 mV | 0.56 MOhm | 0.587 V | 0.381 V | 0.066 V | 0.232 V | 0.172 V |
| ss | 120 C | 0.606 V | 0.507 V | 87 mV | 2.38 MOhm | 0.556 V | 0.421 V | 0.093 V | 0.223 V | 0.240 V |
| ff | -40 C | 0.283 V | 0.530 V | 387 mV | 0.16 MOhm | 0.570 V | 0.234 V | 0.056 V | 0.396 V | 0.145 V |
| ff | 27 C | 0.376 V | 0.492 V | 331 mV | 0.28 MOhm | 0.544 V | 0.237 V | 0.078 V | 0.418 V | 0.195 V |
| ff | 120 C | 0.525 V | 0.444 V | 231 mV | 0.66 MOhm | 0.517 V | 0.258 V | 0.110 V | 0.425 V | 0.268 V |
| sf | -40 C | 0.294 V | 0.523 V | 383 mV | 0.18 MOhm | 0.555 V | 0.441 V | 0.045 V | 0.204 V | 0.119 V |
| sf | 27 C | 0.397 V | 0.486 V | 316 mV | 0.33 MOhm | 0.528 V | 0.451 V | 0.063 V | 0.220 V | 0.166 V |
| sf | 120 C | 0.556 V | 0.440 V | 204 mV | 0.84 MOhm | 0.497 V | 0.480 V | 0.089 V | 0.223 V | 0.232 V |
| fs | -40 C | 0.315 V | 0.595 V | 289 mV | 0.24 MOhm | 0.628 V | 0.159 V | 0.061 V | 0.413 V | 0.153 V |
| fs | 27 C | 0.421 V | 0.559 V | 219 mV | 0.49 MOhm | 0.603 V | 0.173 V | 0.084 V | 0.424 V | 0.205 V |
| fs | 120 C | 0.591 V | 0.514 V | 95 mV | 1.94 MOhm | 0.577 V | 0.210 V | 0.116 V | 0.414 V | 0.281 V |

The overdrive falls from 387 mV at ff and -40 C to 87 mV at ss and 120 C, and Rf spreads from 0.16 to 2.38 MOhm. At 120 C, `vcm` plus Mf's threshold lies within 0.1 V of the rail at ss and fs. We tried three ways to give Mf a real overdrive, each on the schematic.

1. A lower `vcm`. With the `vcm` resistor 10% shorter, Mf gained about 60 mV at ss and fs, 120 C, and the pfet tail came into saturation at ss and sf, 120 C. But M1 kept only 0.17 V at fs and 120 C against its 0.12 V VDSAT, the upper band edge there fell from 32.3 to 26.5 MHz, and the noise at 1 MHz rose from 4.94 to 5.17 nV/rtHz. M1 needs `vcm` of at least x - VSG1 + VSD1, and x is the gate voltage of the boost pair's tail halves, 0.58 V at fs and 120 C, where VSG1 is only 0.20 V.
2. A gate drive from a replica of Mf, a diode-connected copy whose source is `vcmr`, fed by a pfet 0.42 um wide and 2 um long from `pb`. It evened Rf at -40 C to 0.41 to 0.64 MOhm, with the replica carrying 0.12 to 0.20 uA and its source saturated at four of the five corners. At 27 and 120 C the replica's gate has to rise further than its source can pull it. At 120 C the source was left with 14 to 55 mV, its current fell to 22 to 102 nA, and the gate stopped at 1.15 to 1.19 V, which gave Mf 72 to 168 mV and Rf up to 2.8 MOhm.
3. Mf's body tied to its source, which in this process needs an isolated p-well in a deep n-well. With the bulk on `fb` in the schematic, Mf's threshold at 120 C fell by 0.11 to 0.12 V, and its overdrive at the rail ranged from 0.20 V at ss and 120 C to 0.44 V at ff and -40 C. Tuning up by a factor of 2 from a nominal below the rail needs a nominal overdrive of at most half that at the rail at every point. At -40 C that puts the nominal 0.22 V below the rail, where the 120 C points have no overdrive left.

So `vcm` plus Mf's threshold at 120 C is too close to the rail for any gate drive on a 1.2 V supply, and `vcm` can't fall at fs and 120 C without starving M1. The way out is a lower x, from larger tail halves of the boost pair, which moves the first stage's poles and both loops. That belongs with the resizing of the whole amplifier by the sizing tool, so Mf and its drive are left as they are, with the nominal `vtune` at the rail.

### Tuning range

The tuning range runs from 0.95 V, where the lower band edge has fallen by at least a factor of 2 at every point, up to the nominal 1.2 V at the rail, so `vtune` tunes only down. The `tune` bench reads the lower band edge at the nominal and at both ends of the range, and its own rows `vtune_down` and `vtune_up` hold the ratios to 2. The rows `vtune_gain_mid`, `vtune_band_low`, `vtune_band_high`, `vtune_phase_margin` and `vtune_startup` run the ac, stb and startup benches at the low end, since the locked rows already judge the top. Both ends and the nominal are set in `benches/lna/vtune.spice`.

The table comes from `signoff sim signoff/lna.toml tune --at temp=-40,27,120` and the ac and startup benches at `vtune` = 0.95 V, on the extracted netlist of the same design. The feedback time constant Rf (Ca + Cf + Cb) is read from the lower band edge as (Ca + Cf + Cb)/(2 pi f_low Cf), with Ca = 46 pF, Cf = 3.1 pF and Cb = 3.9 pF.

| Corner | Temperature | f_low at 1.2 V | f_low at 0.95 V | Ratio | Rf (Ca + Cf + Cb) at 0.95 V | Start-up at 0.95 V |
|---|---|---|---|---|---|---|
| tt | -40 C | 216.4 kHz | 59.41 kHz | 3.64 | 46 us | 177 us |
| tt | 27 C | 126.6 kHz | 17.84 kHz | 7.10 | 153 us | 379 us |
| tt | 120 C | 48.9 kHz | 1.58 kHz | 30.87 | 1.7 ms | not settled |
| ss | -40 C | 247.9 kHz | 46.94 kHz | 5.27 | 58 us | 302 us |
| ss | 27 C | 140.9 kHz | 9.32 kHz | 15.10 | 292 us | not settled |
| ss | 120 C | 44.9 kHz | 0.60 kHz | 74.30 | 4.5 ms | not settled |
| ff | -40 C | 221.8 kHz | 83.03 kHz | 2.67 | 33 us | 322 us |
| ff | 27 C | 137.3 kHz | 35.66 kHz | 3.85 | 76 us | 193 us |
| ff | 120 C | 65.1 kHz | 5.86 kHz | 11.10 | 464 us | 936 us |
| sf | -40 C | 252.0 kHz | 97.44 kHz | 2.58 | 28 us | 135 us |
| sf | 27 C | 151.8 kHz | 35.61 kHz | 4.26 | 76 us | 230 us |
| sf | 120 C | 69.2 kHz | 4.65 kHz | 14.85 | 585 us | not settled |
| fs | -40 C | 177.8 kHz | 30.83 kHz | 5.76 | 88 us | 194 us |
| fs | 27 C | 96.2 kHz | 6.47 kHz | 14.85 | 420 us | not settled |
| fs | 120 C | 27.1 kHz | 0.40 kHz | 67.75 | 6.8 ms | not settled |

At the low end the time constant reaches 6.8 ms at fs and 120 C. A timer three times as long would take twenty times the start-up limit, so the timer is sized for the nominal (see Start-up) and the start-up fails at six points at the low end. In the whole sign-off run of this change, the low end met the gain, the lower band edge and the phase margin, whose least figure was 60.5 degrees at ff and -40 C, but the upper band edge fell to 29.2 MHz at ss and -40 C. `vtune_up`, `vtune_band_high` and `vtune_startup` stay on the pending list.

## Start-up

The bias resistors would charge their capacitors in milliseconds, or in seconds when cold, so a power-on bypass shorts each of them while the block starts. The bypass is opened by a timer, a 7 pF capacitor charged through a pfet 0.42 um wide and 20 um long from the bias mirror, and read by an inverter. The timer runs only once the reference current exists, so a late reference cannot open the bypass before the bias has settled. It runs long enough for the output to settle from its start-up swing through Mf, so `in` has reached its final value when the boost gates are released. At the nominal `vtune` the feedback time constant Rf (Ca + Cf + Cb) is longest at fs and 120 C, 100 us, where the timer of 6 pF opened after 284 us. The capacitor got a seventh unit, and the timer now opens there after 317 us, 3.2 times the time constant. The section Feedback device and vtune says how the time constant is read. The startup bench holds `ibias` at zero for the first 100 us, which is the longest start-up delay we allow the reference generator, and its settle time waits for `out`, `vcm` and the difference of the boost gates.

A first version also shorted Mf during the bypass. That made the amplifier a follower with a feedback factor near one, and it oscillated at ff and -40 C until the bypass opened, so the switch was taken out.

The output settles through Mf whether the timer runs long or short, so the startup row alone can't see a timer that opens late or never. A timer charged through two 20 um pfets in series opened the bypass at 557 to 640 us instead of 322 to 356 us, and the startup figure did not move. The startup bench therefore also prints `release_us`, the time after the supply ramp at which `por` last falls through half the supply and opens the bypass, and the project's own row `release_us` holds it to the start-up limit at every point. A `por` that never rises, or is still high when the run ends, leaves the bench without a figure, and the row fails. On the schematic at tt and 27 C, the committed timer opens at 363 us and one with 27 capacitor units in place of 7 at 1141 us, which the row fails.

## Supply dip and power cycle

A supply detector discharges the timer capacitor while `vdd` is low but still supplies it, as in the `dip` bench's dip to 0.6 V, or while `ibias` is missing. A follower sets `vddsense` one nfet gate-source voltage below `vdd`, and Mdt, driven from it, pulls `vddlow` down against a 42 nA copy of the bias branch's current once `vdd` is above about two nfet gate-source voltages. An inverter with a 42 nA sink mirrored from `ibias` gives `vddgood`, and a second inverter drives `rst`, which holds `pc` at `vss` through Mdd. When cold, the pfets are too weak at 0.6 V to raise `vddlow` within a dip, so the sink pulls `vddgood` down by itself. Mda holds `vddlow` high while the reference is missing, so the timer starts from zero when the reference arrives. The brown-out monitor will drive `rst` later. On the extracted netlist the detector draws 0.10 to 0.31 uA at 1.2 V. Its threshold was not checked against mismatch, and at fs and -40 C it lies within about 0.1 V of the rail in a run of the bias branch and the detector alone. At 0 V the detector, its inverters and Mdd have no supply, so after a short dropout to 0 V the timer can restart part-charged and the bypass reopens early. After the `cycle` bench's 1 ms off it restarts from within 50 mV of `vss`.

The `dip` bench takes `vdd` from the settled operating point to 0.6 V for 20 us with 1 us edges, and steps the antenna by 10 mV in the middle of the dip. The `cycle` bench turns `vdd` off for 1 ms. Its reference is off from the fall until 100 us after the 10 us ramp starts, as in the startup bench. Each bench counts `settle_us` and `release_us` from the supply's return, as the startup bench does. Each also prints `timer_start_mv`, the lowest timer-node voltage after the supply is back, which its own row holds within 50 mV of `vss`, since the settling rows pass a timer that restarts part-charged as long as the output settles in time. Without the detector the dip gave no figure at 12 of the 15 points, and after the cycle the timer restarted from 31 to 460 mV and released up to half its time early.

| Row | Limit | Worst | Where |
|---|---|---|---|
| dip_settle_us | at most 1000 us | 206 us | ss, 120 C |
| dip_release_us | at most 1000 us | 520 us | ss, -40 C |
| dip_timer_start | -50 to 50 mV | 3.2 mV | ss, -40 C |
| cycle_settle_us | at most 1000 us | 322 us | ss, 120 C |
| cycle_release_us | at most 1000 us | 611 us | ss, -40 C |
| cycle_timer_start | -50 to 50 mV | -34.4 mV | ss, -40 C |

The figures come from a whole `signoff run signoff/lna.toml` of this change on the extracted netlist with the timer of 7 pF. The timer node dips below `vss` when the supply returns after the cycle, by up to 34 mV at ss and -40 C.

## Overload

The boost-gate bias resistors conduct exponentially one way and saturate the other, so a swing of `in` pumps charge onto the boost gates, as the design review's finding R19 describes. The `overload` bench starts from the block's operating point and puts a burst of 100 mV at 3 MHz for 10 us on the antenna, which drives the output to the rails. It reads the gain at 3 MHz from short 1 mV probe tones that end 7.8 us to 2 ms after the burst, at times that double, and follows `gb1 - gb2` throughout. Its figure is the later of the time when the gain is back within 0.5 dB of its value before the burst and the time when `gb1 - gb2` is back within 5 mV of its operating point. Since the readings double, the gain time may be late by up to half of itself, but one reading ends on the row's limit, so the row is decided there exactly. A run with a steady probe at ss and 120 C had the gain back at 80 us, where the bench reads 125 us.

The gain sets the recovery at every point. The boost gates are pumped by up to 8 mV at 120 C and come back within 20 us, and the gain comes back as the bias nets and `in` settle. The row is met eight times over, so the bias element was kept. A burst of 1 ms at ss and 120 C still leaves `gb1 - gb2` more than 5 mV off 2 ms later on the schematic, which is a listed miss of the tests.

| Row | Limit | Worst | Where |
|---|---|---|---|
| overload_recovery_us | at most 1000 us | 125 us | ss and fs, 120 C |

The figure comes from the same sign-off run.

## Common-mode loop

The first stage's common-mode loop is closed inside the block, so two benches of the project's own judge it on the extracted netlist. The `cmloop` bench breaks it at the tail gates and reads its phase margin, which its own row `cm_phase_margin` holds at 55 degrees. The `cmkick` bench leaves it closed, puts 30 fC on X and on Y at once in a 0.1 ns pulse from the block's own operating point, and times with a 20 ps step how long their common mode takes to come back within 5% of the kick's largest swing. The row `cm_kick_us` holds that time to 4 ns, which is what a two-pole loop with 55 degrees takes at 157 MHz, the lowest crossover that `cmloop` read when the row was set. It reads 156 MHz since the supply detector was added, which gives the same 4.1 ns. A loop that is slow or badly damped fails it, but between about 46 and 55 degrees only `cm_phase_margin` catches a loop, since the settling time does not fall steadily with the margin. The pulse comes from two current sources that the bench adds inside a copy of the subcircuit. An `.ic` on X and Y would hold them while the operating point is solved, which opens the amplifier's loop through X and Y.

A margin is read only from a loop that starts its sweep with negative feedback. `crasize.measure` takes that to be a phase between -120 and +30 degrees at the first frequency, for the stb and cmloop benches alike, and fails a loop that starts outside it. A loop with positive feedback starts near 180 degrees, or near +90 with a pole below the start. After extraction the amplifier's loop starts at +0.9 to +16.8 degrees at 100 Hz.

The `cmloop` bench sweeps from 1 MHz. Below about 100 kHz the loop broken at the tail gates is not the common-mode loop alone. After extraction, at tt, ff and fs at -40 and 27 C, it reads 1,500 to 12,700 with 84 to 160 degrees of lag between 1 and 100 kHz, against 200 to 1,200 with less than 45 degrees at ss and sf. The rest of the amplifier joins it there by a path we have not found. `vtune` at 0.95 V in place of 1.2 V moved those readings by at most 1.2% at -40 C, so it is not the feedback through Mf. The readings also moved by tens of degrees with small changes of the layout: with the supply detector's devices added, the loop started at -121 to -144 degrees at 1 kHz at five points, where it had started at -1.8 to -95.4 degrees before, and the row had no figure there. Earlier, at ff and 120 C, the loop read T of about -1720 from 1 mHz to about 300 Hz. From 1 MHz up every point reads a single pole, starting at -54 to -92 degrees, and crosses over at 155 to 245 MHz. The closed loop settles in the `cmkick`, startup, dip and cycle benches at every point, but a right-half-plane pole of the open loop below 100 kHz would not show in a margin read from 1 MHz.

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

## Reference tolerance and output wiring

`ibias` is specified as 10 uA at 27 C, proportional to absolute temperature, within 3% (design review, finding R14). Every bench scales its reference source by `iref_scale`, which `benches/lna/reference.spice` sets to 1. A row's `at` overrides it, since signoff writes a row's parameters after the deck and ngspice takes the last `.param` of a name. The command benches include the file before signoff's header for the same reason. A test fails any bench with a reference source that leaves out the scale or the shared file. The stb bench also has a capacitor `cwire` from `out` to ground for top-level wiring (design review, finding R17), which is 0 unless a row sets it.

The own rows `iref_*` judge five of the locked rows with the reference 3% low and 3% high. To keep CI within its hour, each runs only where it is tightest. We found those points by running the ac, stb, noise and op benches at all 15 points at both ends of the tolerance, with `signoff sim signoff/lna.toml BENCH --samples 0 --at temp=-40,27,120 --at iref_scale=0.97,1.03`. They are the points where the locked rows are tightest at the nominal reference, but for the upper band edge. At ss and 120 C it stays within 0.1 MHz of its nominal 32.33 MHz at both ends, while at fs and 120 C it falls from 33.92 MHz to the figure in the table with the reference low, so that row runs at both corners. The supply current at ff and 120 C also exceeds the limit with the reference high, at 405.90 uA, and that row runs at both corners too. The row `wiring_phase_margin` runs the stb bench with 50 fF on `out` at every point.

| Row | Limit | Runs at | Worst at 4ccc46b | Where | Status at 4ccc46b |
|---|---|---|---|---|---|
| iref_band_high | at least 30 MHz | ss and fs, 120 C | 31.57 MHz | fs, reference 3% low | met |
| iref_phase_margin | at least 55 deg | ff, -40 C | 55.09 deg | reference 3% high | met |
| iref_supply_current | at most 400 uA | fs and ff, 120 C | 407.87 uA | fs, reference 3% high | missed |
| iref_noise_1mhz | at most 4 nV/rtHz | fs, 120 C | 5.31 nV/rtHz | reference 3% low | missed |
| iref_noise_10mhz | at most 4 nV/rtHz | fs, 120 C | 5.06 nV/rtHz | reference 3% low | missed |
| wiring_phase_margin | at least 55 deg | every point | 56.10 deg | ff, -40 C | met |

The figures come from `signoff sim signoff/lna.toml BENCH --samples 0` for the ac, stb, noise and op benches, on the extracted netlist with wire resistance of commit 4ccc46b with these benches. The supply current follows the reference at about three quarters of one to one, so it needs about 8 uA more room than the locked row leaves. The noise rows miss without the tolerance as well. The wiring did not cost phase margin. At ff and -40 C the 50 fF lowered the crossover from 32.9 to 32.1 MHz and raised the margin from 55.86 degrees, so the largest load on `out` that keeps 55 degrees is not known yet. With the reference 3% high, the phase margin keeps less than a tenth of a degree.

The refinement holds these rows. On its sizes every row of the table is met but the two noise rows, with the figures given in `doc/sizing.md`, section Sign-off of the refined sizes.

## Planted faults

| Fault | Must fail | Result |
|---|---|---|
| Mf with four times its W/L | band_low | caught |
| boost pair at a tenth of its width | noise_1mhz | not judged, since the row fails without the fault |
| boost pair at a tenth of its width | noise_10mhz | not judged, since the row fails without the fault |

The boost-pair fault keeps 3 um fingers, eight of them. It was written so when the layout generator seemed to draw a broken pair with 0.5 um fingers. That failure could not be reproduced later, neither on the present generator nor on the one of the fault's commit, and the boost pair with 0.42 um fingers is now one of the layout variants that pass DRC and LVS. The fault was not redrawn, since its rows can't be judged while the noise rows fail. We ran the noise bench on the extracted faulty layout with `signoff sim`, outside the sign-off run. At -40 C, the only temperature where the design meets the noise rows, it raised the worst noise at 1 MHz from 3.86 to 4.07 nV/rtHz and at 10 MHz from 3.75 to 3.85 nV/rtHz, both at sf. So it would be caught on the 1 MHz row and missed on the 10 MHz row, as the review's finding R12 expects of a thin catch.

The fault was judged again on the refined sizes of `doc/sizing.md`, run E, with `signoff sim signoff/lna.toml noise --samples 0` on the extracted faulty layout. At -40 C it raised the worst noise at 1 MHz from 3.97 to 4.19 nV/rtHz and at 10 MHz from 3.89 to 4.00 nV/rtHz, both at sf. With the fault the 1 MHz row misses at all 15 points, and the 10 MHz row at 11 against 10. Both rows would catch it at -40 C, the 10 MHz row by 0.005 nV/rtHz.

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

The tune, dip, cycle and overload benches came with the mode changes. In a whole `signoff run signoff/lna.toml` of those changes on 6 cores, with each ngspice run on one core, the runs took in all, from the times of their files, 68 s for the 15 tune runs, 447 s for cycle, 258 s for dip and 540 s for overload, and the low end of the vtune range added 15 runs each of ac, stb and startup. The longest single runs were 35 s (cycle), 22 s (dip) and 42 s (overload). `.ci/run` on a clean clone of commit a2434cb, with an empty HOME and 2 cores, passed in 46 min 38 s, with 5 min 11 s for the tests, 2044 s for the spec check and 187 s for the fault entries. That leaves about 13 minutes of the hour for the brown-out monitor, whose sign-off the architecture budgets at 12.

`.ci/run` on a clean clone of commit 3b68c45, with the distribution's Python, an empty HOME and 2 cores that no other work used, passed in 24 min 44 s. Other work ran on the machine's other cores meanwhile. The tests took 4 min 39 s, the spec check 751 s and the fault entries 149 s. On commit 243c84c it had taken 59 min 25 s, with 2697 s for the spec check and 315 s for the fault entries.
