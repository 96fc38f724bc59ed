# Attempts at unmet rows

This note records, for each row of `signoff/pending` that a design change has tried to meet, what was tried, the figures it gave and why it fell short. A row that analysis and three recorded attempts show out of reach stays printed as unmet, with its best figure. Every figure is after extraction with wire resistance unless it says otherwise. The refinement runs A to E are described in `doc/sizing.md`, section Refinement.

## noise_1mhz and noise_10mhz

The worst point is fs at 120 C for both rows, or sf at 120 C where named.

| Attempt | What was tried | 1 MHz | 10 MHz | Run |
|---|---|---|---|---|
| 1 | Layout changes for wire resistance: the `vss` pin moved beside the `vcm` filter, the boost-gate trunks raised at the pair's straps and the signal nets on double-width tracks | 5.756 to 5.246 | 5.258 to 4.978 | `crasize noise lna` before and after, in LNA noise contributions |
| 2 | Analytical sizing, G at 16, Cb at 8 units, boost pair at 24 fingers of 0.25 um, then refinement run A | 4.99 | 4.79 at sf | whole sign-off of run A's sizes |
| 3 | Refinement runs D and E from the sizes of 4ccc46b, with the reference tolerance and wiring rows held | 5.25 | 5.01 | whole sign-off of run E's sizes, the design of record |

Attempt 2 gave the best figures, but its layout lost the phase margin at ff and -40 C (51.89 degrees) and the settling of `vcm` after start-up at sf and -40 C, so it was not kept. Attempt 3 kept every row met before, and held the supply current with the reference 3% high, which cost 0.03 nV/rtHz at 1 MHz. The rows fall short because the pairs would need about 219 uA a half for their share of the noise budget, against the 129 uA that the supply leaves (`doc/sizing.md`, section Budgets), and Rz alone costs 15% of the budget at G of 16. Both rows are out of reach within 400 uA by this analysis and these three attempts, and stay printed as unmet.

## noise_1mhz_mc and noise_10mhz_mc

| Attempt | 1 MHz, worst of 30 samples | 10 MHz, worst of 30 samples | Run |
|---|---|---|---|
| before the refinement, 4ccc46b | 4.35 | 4.26 | whole sign-off |
| 2, run A | 4.30 | 4.18 | whole sign-off |
| 3, run E | 4.49 | 4.43 | whole sign-off |

The samples are at tt and 27 C, where the model (`make model` on run E's sizes) puts the nominal noise at 4.24 nV/rtHz at 1 MHz, so the rows miss for the same reason as the nominal rows. Only two attempts aimed at them are on record here, since the layout changes of attempt 1 came before these rows were judged after extraction with wire resistance.

## iref_noise_1mhz and iref_noise_10mhz

| Attempt | 1 MHz, reference 3% low | 10 MHz, reference 3% low | Run |
|---|---|---|---|
| before the refinement, 4ccc46b | 5.31 | 5.06 | `signoff sim` of its extracted netlist |
| 2, run A | 5.07 | 4.85 | whole sign-off |
| 3, run E | 5.33 | 5.10 | whole sign-off |

These rows judge the noise at fs and 120 C with the reference 3% low, and miss whenever the nominal rows do. The refinement's objective held them as its least margin in runs A, D and E.

## vtune_up, vtune_band_high and vtune_startup

The refinement does not judge the tuning rows, so none of runs A to E was an attempt at them. The design of the tuning range and its figures are in the LNA design note, section Tuning range. After run E, `vtune_up` is still 1.00 at every point, since the nominal `vtune` is the rail. `vtune_band_high` fell from 29.18 to 27.81 MHz at ss and -40 C with `vtune` at 0.95 V, and `vtune_startup` still does not settle within the 1.2 ms run at tt, ss, sf and fs, 120 C, and at ss and fs, 27 C. No attempt at these rows is recorded yet.
