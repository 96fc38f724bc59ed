# LNA noise contributions

This note breaks the LNA's input-referred noise down by device group and by wire, on the netlist that Magic extracts with wire resistance. It shows where the noise comes from before and after the layout changes that made resistance extraction the extraction of record, and what is left for the sizing.

## How the figures are made

`crasize noise lna --corner C --temp T` runs the noise bench's circuit on `build/extracted/lna.spice` at 1 and 10 MHz and writes every noise generator. Each extracted device is mapped back to its schematic instance by model, terminal nets and size, and each wire resistor to its net. Every contribution is divided by the squared gain from the antenna's source to the output, so the figures are at the antenna like the bench's own. The groups must add up to the bench's output noise within 1%, or the command fails. The extracted netlist comes from `signoff extract signoff/lna.toml lna`.

The "before" figures were run on the landed commit 076abb8 with `parasitics = "rc"` added to its configuration. The "after" figures were run on commit 84f8af1. Both runs used the commands above at fs and 120 C, where the noise is worst, and at tt and 27 C. Each figure is in nV/rtHz at the antenna, with its share of the noise power.

## Results at fs and 120 C

| Group | Before, 1 MHz | After, 1 MHz | Before, 10 MHz | After, 10 MHz |
|---|---|---|---|---|
| boost pair | 3.485 (36.7%) | 3.485 (44.1%) | 3.437 (42.7%) | 3.438 (47.7%) |
| input pair | 2.122 (13.6%) | 2.121 (16.4%) | 2.028 (14.9%) | 2.028 (16.6%) |
| Rz | 1.796 (9.7%) | 1.783 (11.6%) | 1.694 (10.4%) | 1.689 (11.5%) |
| second stage X side | 1.802 (9.8%) | 1.703 (10.5%) | 1.869 (12.6%) | 1.789 (12.9%) |
| bias mirrors | 2.138 (13.8%) | 1.156 (4.9%) | 1.179 (5.0%) | 0.857 (3.0%) |
| wiring | 1.802 (9.8%) | 1.106 (4.4%) | 1.776 (11.4%) | 1.103 (4.9%) |
| boost-gate bias resistors | 1.101 (3.7%) | 1.105 (4.4%) | 0.117 (0.0%) | 0.117 (0.1%) |
| second stage Y side | 0.777 (1.8%) | 0.801 (2.3%) | 0.840 (2.5%) | 0.859 (3.0%) |
| the rest | 0.62 (1.1%) | 0.61 (1.3%) | 0.31 (0.3%) | 0.30 (0.4%) |
| total | 5.756 | 5.246 | 5.258 | 4.978 |

The rest is the vcm bias resistor, Mf, the switches and timer, the tails and Rc at fs and 120 C, and the same with the boost-gate bias resistors in place of Mf at tt and 27 C. The wire resistors by net, at 1 MHz:

| Net | Before | After |
|---|---|---|
| gb1 | 0.891 (2.4%) | 0.468 (0.8%) |
| vss | 0.822 (2.0%) | 0.440 (0.7%) |
| gb2 | 0.807 (2.0%) | 0.460 (0.8%) |
| in | 0.759 (1.7%) | 0.330 (0.4%) |
| vcm | 0.518 (0.8%) | 0.512 (1.0%) |
| x | 0.323 (0.3%) | 0.307 (0.3%) |

## Results at tt and 27 C

| Group | Before, 1 MHz | After, 1 MHz | Before, 10 MHz | After, 10 MHz |
|---|---|---|---|---|
| boost pair | 3.060 (44.1%) | 3.062 (52.0%) | 3.022 (47.6%) | 3.024 (53.3%) |
| input pair | 1.825 (15.7%) | 1.826 (18.5%) | 1.710 (15.2%) | 1.712 (17.1%) |
| Rz | 1.546 (11.2%) | 1.534 (13.1%) | 1.484 (11.5%) | 1.480 (12.8%) |
| second stage X side | 1.112 (5.8%) | 1.031 (5.9%) | 1.256 (8.2%) | 1.195 (8.3%) |
| wiring | 1.536 (11.1%) | 0.919 (4.7%) | 1.523 (12.1%) | 0.923 (5.0%) |
| Mf | 0.777 (2.8%) | 0.782 (3.4%) | 0.405 (0.9%) | 0.407 (1.0%) |
| bias mirrors | 1.302 (8.0%) | 0.423 (1.0%) | 0.745 (2.9%) | 0.352 (0.7%) |
| second stage Y side | 0.444 (0.9%) | 0.461 (1.2%) | 0.538 (1.5%) | 0.550 (1.8%) |
| the rest | 0.27 (0.3%) | 0.25 (0.3%) | 0.17 (0.2%) | 0.16 (0.1%) |
| total | 4.610 | 4.247 | 4.381 | 4.143 |

## What the tables say

The layout changes took the input noise at fs and 120 C from 5.76 to 5.25 nV/rtHz at 1 MHz. Two groups moved.

- The bias mirrors fell from 13.8% to 4.9%. Before, the `vss` pin sat 31 um along the middle channel from the trunk, and the mirror, M5 and the bottom plates of the `vcm` filter all returned through that stretch. The mirror's noise current then appeared on the filter's ground and so on `vcm`, which is the input pair's other gate. Now the pin sits where the trunk meets the channel, next to the filter's plates, and no other return shares their path.
- The wiring fell from 9.8% to 4.4%. The boost gates' trunks now rise at the pair's straps, the `in` pin sits on its strap, the filter and Cb1 lie under the straps they serve, and the low-impedance and boost-gate nets run on double-width tracks with a via on each track.

The device groups themselves did not change, since no size that sets noise moved. The remaining wire noise is led by `vcm`, whose filter capacitors spread over four columns along the bottom channel, then `gb1`, `gb2` and `vss`.

The boost pair dominates at every point. It carries the same current as the input pair, and yet it costs 2.7 times the input pair's noise power at fs and 120 C. Two things add up to that. The kit's nfet model is reported to give about twice the drain noise per unit gm of its pfet at this bias. Our gm/ID tables don't hold noise yet, so we have not checked that figure ourselves. And the boost gates see only part of `in` through Cb against their own gate capacitance, so the pair's noise is divided by less gain when it is referred to the antenna. Rz costs 4kT Rz / G² at the input. It falls only with a higher closed-loop gain G, which the upper band edge can't afford. The second stage's X side counts because M1 has little voltage across it at 120 C, so the first stage's gain is low. The noise rows are left to the sizing, and the figures above are its starting point.
