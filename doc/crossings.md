# Crossings of the specification's ranges

The three sign-off corners pair slow transistors with a cold, low supply and wcs passives,
and fast transistors with a hot, high supply and bcs passives. The crossings below take the
specification's ranges (AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 85 C) apart where
those corners do not reach, and run each block's shortest bench once at each of them,
outside CI.

- The sampler bench runs the sampler, the phase generator and the comparator, at codes 0, 2 and 7.
- The excursion bench runs the same blocks over a reset cycle and the shares after it, at codes
  0, 2 and 7, and reads the lowest z and the highest preamplifier outputs.
- The offset bench runs the comparator with its down-shifter, once and without mismatch.
- The pair bench (15 and 21 pF windows at code 2) is the shortest bench that runs the selector,
  the phase generator and the down-shifters inside the channel.

Cs itself is not held at the crossings, because it follows the MIM corner. The bars are those
that the schematic configuration holds at its slow and fast corners. The offset bench searches
for the trip by successive approximation down to 1 mV, so its figure is the middle of the last
1 mV bracket, or the input at which the decision alternates.
Residuals near 1 uV (3.3e-5 % of 3.0 V) lie at ngspice's voltage tolerance (vntol).

## Crossings

| Crossing | Process | AVDD (V) | DVDD (V) | Temperature (C) | Passives | Reason |
|---|---|---|---|---|---|---|
| ss_cold_typical | ss | 3.00 | 1.08 | -40 | typical | Slow cold switches with typical MIM and poly, so the 10 % smaller Cs and the faster phase-generator RCs no longer help the slow corner's timing. |
| ff_hot_low_supply | ff | 3.00 | 1.08 | 85 | bcs | The fast corner at the low ends of both supplies: fast edges with the least gate drive, and the down-shifters at 1.08 V. |
| ss_cold_bcs | ss | 3.00 | 1.08 | -40 | bcs | Slow switches against the short RCs of bcs poly and MIM: the least non-overlap and comparator settle time with the slowest edges. |
| ff_hot_wcs | ff | 3.60 | 1.32 | 85 | wcs | Fast switches against the long RCs and the 10 % larger Cs of wcs passives: the largest charge on the top plates behind the fastest bottom-plate edge. |
| sf_hot_low_supply | sf | 3.00 | 1.08 | 85 | typical | Slow NMOS is taken hot. The NMOS switch halves and the grounding NMOS lose about 40 % of their drive from -40 to 85 C at sf, so settling is hardest hot. |
| fs_cold_low_supply | fs | 3.00 | 1.08 | -40 | typical | Slow PMOS is taken cold. The down-shifter's PMOS has only DVDD of gate drive and gives about 17 % less current at -40 C than at 85 C at fs. |

## Rows

| Row | Figure | Bar | What it holds |
|---|---|---|---|
| crossing_residual | sampler.residual_pct | <= 0.1 % | largest y or z error at the end of a phase, share of AVDD, codes 0, 2 and 7 |
| crossing_y_overshoot | sampler.y_overshoot_mv | <= 300 mV | largest excursion of y above AVDD, codes 0, 2 and 7 |
| crossing_top_plates | sampler.top_plate_min_mv | >= -300 mV | lowest unit top plate, codes 0, 2 and 7 |
| crossing_offset | offset.offset_mv | recorded | comparator trip point less vth with its down-shifter, no mismatch (recorded) |
| crossing_separation_15_21 | pair.separation | >= 2 counts | count at 15 pF less count at 21 pF, Cs 0.75 pF; runs the selector, phase generator and down-shifters |
| crossing_z_undershoot | excursion.z_least_mv | >= -300 mV | lowest z over a reset cycle and the shares after it, codes 0, 2 and 7 |
| crossing_preamp_kick_inp | excursion.amp_inp_most_mv | <= 300 mV | highest amp_inp above AVDD, codes 0, 2 and 7 |
| crossing_preamp_kick_inm | excursion.amp_inm_most_mv | <= 300 mV | highest amp_inm above AVDD, codes 0, 2 and 7 |

## Results

Each entry is the worst value over the codes of the run. The pair's counts of the 15 and 21 pF windows follow its separation. A void entry is a run that gave no figure.

| Crossing | crossing_residual (%) | crossing_y_overshoot (mV) | crossing_top_plates (mV) | crossing_offset (mV) | crossing_separation_15_21 (counts) | crossing_z_undershoot (mV) | crossing_preamp_kick_inp (mV) | crossing_preamp_kick_inm (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_typical | 3.33e-05 | 132 | -91.2 | 0 | 2 (9, 7) | -73 | -497 | -837 |
| ff_hot_low_supply | 3.33e-05 | 116 | -146 | 0.001 | 3 (9, 6) | -97.8 | -176 | -467 |
| ss_cold_bcs | 3.33e-05 | 125 | -101 | 0 | 3 (9, 6) | -73.2 | -483 | -639 |
| ff_hot_wcs | 2.78e-05 | 147 | -148 | 0.001 | 3 (10, 7) | -107 | -167 | -455 |
| sf_hot_low_supply | 3.33e-05 | 120 | -138 | 0 | 2 (9, 7) | -99.8 | -240 | -188 |
| fs_cold_low_supply | 3.33e-05 | 130 | -88.9 | 0 | 2 (9, 7) | -71.8 | -460 | -785 |

## Missed rows

Every row met its bar at every crossing.

## Stalled or void runs

Every run gave its figures.

## Run

- Command: `make crossings`
- Finished: 2026-12-25 09:28 UTC
- Commit: 64d9789
- Verdict: PASS
- Wall time of a run, three at a time: excursion 0.5 to 0.9 min (18 runs), offset 0.1 to 0.2 min (6 runs), pair 5.7 to 7.4 min (6 runs), sampler 1.5 to 2.5 min (18 runs)
- signoff's note on bench sampler: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- signoff's note on bench excursion: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled

This file is written by scripts/crossings_doc.py from the run's report and run folders.
