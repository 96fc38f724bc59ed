# LNA model

`crasize/lna/model.py` predicts the LNA's bench figures from the sizes file, the gm/ID tables and the reference current, without simulating the block. It is the model that sizing will search, so it is held to ngspice by `crasize compare lna`, and it checks that every transistor that should be saturated is, at each of the 15 points of the specification.

## Commands

| Command | Result |
|---|---|
| `crasize model lna` or `make model` | predicted figures beside their limits and the least saturation margin at every point, failing for a device out of saturation that no pending row holds open |
| `crasize compare lna` or `make compare` | the model against the `ac`, `noise` and `stb` benches on the schematic at tt and 27 C, failing for a ratio outside a factor of 2 |
| `make agreement` | the same, written into `doc/agreement.md` |

Both read the tables in `build/tables/`, which `make tables` builds. `make test` runs both, so CI builds the full table set.

## The paper's equations

Equations (8) to (12) of "A Low-Power CMOS Low Noise Amplifier for Space-based Low-frequency Radio Astronomy" (Sections III and IV) are coded with the paper's symbols as names. We worked the two printed figures by hand at 300 K.

| Equation | Inputs | By hand | Printed | Print against the equation |
|---|---|---|---|---|
| (8), rms noise of Rf | Rf = 400 kOhm, 30 MHz | sqrt(4 k 300 K x 400 kOhm x 30 MHz) = 445.9 uV | 0.44 uV beside the equation, 440 uV in the next paragraph | 1013 times low beside the equation, 1.3% low in the text |
| (10), triode channel noise | g0 = 1.98 uA/V into 50 Ohm, 30 MHz | 4 k 300 K x 1.98 uA/V = 3.28e-26 A²/Hz, sqrt(3.28e-26 x 30 MHz) x 50 Ohm = 49.6 nV | 38 nV | 23% low |

The print beside (8) has lost the unit prefix. The 38 nV of (10) follows from no temperature or bandwidth that the paper gives, since at 300 K it would take 17.6 MHz. The tests hold the equations' values.

The copy of (11) and (12) prints R_out1 and R_out2 unsquared, which gives no voltage density. The code squares them, as the text describes a noise current flowing into each output resistance. The tests check (11) against a hand figure and (12) against (11) with the boost pair's gm added.

## Our additions

### Operating point

The bias currents follow from the reference current, 10 uA at 27 C and proportional to absolute temperature, and the mirrors' width ratios. Each branch is solved for its gate voltage at its current from the tables, by bisection in VGS, and every drain voltage that a current depends on is iterated to a fixed point. The mirrors' outputs are taken at their own drain voltage, so channel-length modulation counts. The output sits at `vcm`, where the loop holds it. Small-signal values come from the tables at each device's bias.

The tables hold 5 um fingers, and the kit's models are binned in width. A device with other fingers is swept once against a table-shaped device of the same length, and the model scales its current density by their ratio at its gate voltage. In the landed sizes that is only the 2.5 um bias pfet of `vbn`, which carries about 15% more current per um than a 5 um finger at its bias at tt and 27 C.

The resistors, the MIM capacitors, Mf and one bias resistor with its replica are outside the tables. One ngspice deck at each point gives every resistor's value at 1 V, every capacitor's at 1 MHz, Mf's conductance against its source voltage with its gate at 1.2 V, and the bias resistor's conductance against its source voltage.

At tt and 27 C the model's node voltages are within 12 mV of an ngspice `.op` of the schematic and its supply current within 2%, as a test holds. The model gives 274.2 uA against 273.7 uA.

### Saturation

A device counts as saturated when VDS exceeds V* = 2 ID/gm, and at least 4 kT/q, where a weak-inversion current is within 2% of its saturated value. Diodes, mirrors, both pairs, the split tail and the second stage are checked. The bias resistors, the power-on switches, the timer's source and Mf are meant to work at small VDS and are not.

The model run `crasize model lna` on the landed sizes gave these least margins.

| Point | Least margin | Device |
|---|---|---|
| tt -40 C | 40 mV | mta |
| tt 27 C | 65 mV | mta |
| tt 120 C | 18 mV | mpt |
| ss -40 C | 41 mV | mta |
| ss 27 C | 11 mV | mpt |
| ss 120 C | -85 mV | mpt |
| ff -40 C | 36 mV | mta |
| ff 27 C | 57 mV | mta |
| ff 120 C | 84 mV | mta |
| sf -40 C | 28 mV | mta |
| sf 27 C | 12 mV | mpt |
| sf 120 C | -67 mV | mpt |
| fs -40 C | 53 mV | mta |
| fs 27 C | 46 mV | m1 |
| fs 120 C | 55 mV | m1 |

The first-stage pfet tail is out of saturation at ss and sf, 120 C, where `vcm` reaches 0.61 and 0.56 V and leaves it 0.22 V. An ngspice `.op` of the schematic agrees, with VSD of 0.223 V against its own vdsat of 0.240 V at ss and 0.222 V against 0.232 V at sf. There its gds/ID is 1.7/V in the ngspice `.op`. Both points stay on the pending list until the sizes are changed.

### Small-signal network

The antenna is its 2 kOhm, 4 uH and 46 pF in series. The feedback is Mf's conductance in parallel with Rz, with Cp across it, in series with Cf.

The first stage puts half its differential current into each of X and Y, with gm = gm(M1) + k gm(Mb1), where k is the coupling of `in` to the boost gates through Cb against their capacitance. Cgd of the boost pair sees the swing of X, so k and gm are iterated. Y drives M6 with Cc and Rc back from `out`, and X drives `out` through M5 and the mirror from M7 to M8, whose pole is kept. The mirror's ratio is gm8/gm7 at the operating point, so it follows the sizes. From the two nodes Y and `out` the gain and the output impedance are exact for this network, and the usual Miller approximations give the two amplifier poles and the nulling zero for the report.

The input admittance is half of Cgs of M1, since the tail follows, its gate-bulk part, Cgd of M1 multiplied by the gain to X, and Cb in series with the boost gate. The loop gain is the amplifier's gain, loaded at `out` by the feedback network and the input, times the feedback factor, with the loop broken at `out` as the `stb` bench breaks it. Its phase margin is the least over every unity crossing, measured by the same code that measures the bench.

A test sets the antenna to 2 kOhm alone, the feedback to Rz alone (a feedback factor of 1/16), shorts the X path and removes the input capacitance, so that the loop is the Miller stage with two poles, at 1.58 and 132 MHz, and its right-half-plane zero at 159 MHz. By hand the loop gain of 7.6 crosses unity at 11.85 MHz, and the margin is 180 - 82.41 - 5.12 - 4.26 = 88.2 degrees. The model gives 88.2 degrees, and the test holds it within 0.5 degree.

### Noise

Noise is referred to the antenna's voltage with the antenna's resistance noiseless, as the `noise` bench refers it. Each source is carried through the closed loop and divided by the signal gain at the same frequency.

| Contributor | Source | Where it enters |
|---|---|---|
| Input pair, boost pair | the tables' drain noise of M1, M2, Mb1 and Mb2 at 1 and 10 MHz | each device's whole drain noise into X less Y, over gm |
| Second stage | drain noise of M6 and M8, and of M5 and M7 times the square of the mirror's ratio | current into `out` |
| Rz | 4kT Rz, shunted by Cp | voltage in series with the Rz and Cf branch |
| Mf | equation (10) at its conductance | current into `in` |
| `vcm` | 4kT G of its bias resistor, filtered by Cv | voltage at the amplifier's input |
| Boost-gate bias resistors | 4kT G of each, into Cb and the gate | the boost pair's gm over the stage's gm |
| Tails and bias mirrors | the tail pfet, the split tail and the mirrors that feed the tail | common to X and Y, reaching `out` only through the read-out mirror's pole |

With every device at 4kT gm and k = 1, the pairs' part of the model is twice the first-stage term of equation (12), since a differential pair has two devices in the noise for each gm in the signal. A test holds this.

## Agreement

`doc/agreement.md` holds the comparison at tt and 27 C, generated by `make agreement`. Every figure lies within 19% of ngspice. The upper band edge is the furthest off, 43.6 MHz in the model against 53.2 MHz, and the model's loop crosses over at 44.0 MHz against 42.0 MHz.

The model and ngspice rank the five largest noise contributors alike at 1 and 10 MHz, in the order boost pair, input pair, Rz, second stage and Mf. They rank differently only among the contributors under 0.5% of the total: `vcm` and the tails and bias mirrors swap places at 1 MHz, and the boost-gate bias resistors, `vcm` and the parts that the model leaves out change places at 10 MHz. The model gives the second stage 4.1% at 1 MHz where ngspice gives 6.8%.

## What the model leaves out

It models the schematic, so wiring, its resistance and its capacitance are not in it. It leaves out the noise of Rc, of the `vbn` branch and of the `vcm` branch before its filter, which ngspice puts at 0.1% or less of the total together. The loop gain is taken as one-way, so the small current that the feedback network passes forward from `in` to `out` is left out of the phase margin, though not out of the gain and the noise.
