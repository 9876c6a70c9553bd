# taycap

taycap is the capacitance-to-digital readout channel of a handheld display's touch controller, on IHP SG13G2. A first-order passive sigma-delta modulator uses the panel electrode itself (Cp, 10 to 50 pF) as its summing capacitor, so the channel needs no integrating amplifier. Each cycle of a 1 MHz clock a sampling capacitor Cs is charged to AVDD or to nothing, as the last decision sets, and then shares its charge with the panel. A comparator decides the panel voltage against AVDD/2, and a 1.2 V counter counts the one-decisions over a 33-cycle window. The count falls as Cp grows, and a touch flag compares it with a threshold pin.

```
 e0..e3 ─[selector]─ x ─┬─[S3 ph2]─ y ─[S1 ph1]─ AVDD
 (panel)                │           │
                   [S5 rst]     Cs bank (code[2:0])
                        │           │
                        │           z ─[S2 ph1]─ d      z ─[S4 ph2]─ 0
                        └──► comparator (x against vth) ──► d
 clk ─► phasegen ─► ph1, ph2, clkc          ibias ─► comparator, phasegen
 d, clk, rst ─► levelshift (three bits) ─► window_counter ─► count[5:0], touch, ready
```

## Results

Every figure below comes from the schematic (transistors, with the kit's junction areas and estimated wire loads); none is from an extracted layout yet. The run that made each one is named beside it: **CI** is `.ci/run` on a clean clone of commit 59de4a3 with an empty HOME, on 2026-12-24 (`signoff run` whole, verdict SIGNOFF OPEN), and **by hand** is the power deck that signoff generates, run alone in ngspice at tt.

| Row | Limit | Result | Run |
|---|---|---|---|
| Count of 10, 20, 30, 50 pF at tt (Cs 0.75 pF) | 11–13, 6–8, 2–4, 0–1 | 12, 7, 3, 0 | CI, table, tt |
| Largest count rise with Cp, tt / slow / fast | 0 | 0 / 0 / 0 | CI, table |
| Touch flag errors, threshold 10 (function_typical, function_corners) | 0 | 0 at tt, slow and fast | CI, table |
| Least distance of Vx from vth at a decision, tt / slow / fast | recorded | 0.068 / 5.98 / 0.267 mV | CI, table |
| Separation of 15 and 21 pF, tt / slow / fast | ≥ 2 counts | 2 (9, 7) / 2 (10, 8) / 3 (9, 6) | CI, pair |
| Separation of 15 and 21 pF, 16 mismatch samples at tt | ≥ 2 counts | 2 in 15 samples, 3 in one | CI, pair |
| 20 pF count shift, 50 mV ripple at 10 and 100 kHz, tt and slow | ≤ 1 count | 0 (count 7 at tt, 8 at slow) | CI, ripple |
| 20 pF count shift, 30 kHz ripple at four phases, tt and slow (stretch) | ≤ 1 count | 0 in all eight runs | CI, ripple |
| Comparator offset sigma, 30 samples, tt / slow / fast | ≤ 10 mV | 3.77 / 3.70 / 3.89 mV | CI, offset |
| Power at tt, 20 pF, Cs 0.75 pF | ≤ 60 uW | 40.3 uW (39.4 AVDD with bias, 0.96 DVDD); not measured in CI (signoff/pending) | by hand, power, tt |
| Cs error at codes 0, 2, 7, tt | ±1 % | −0.39 %, −0.19 %, +0.01 % | CI, sampler |
| Cpy at code 2, tt | ≤ 45 fF | 33.6 fF | CI, sampler |
| y above AVDD / lowest top plate, fast | ≤ 300 mV / ≥ −300 mV | 145 mV / −165 mV | CI, sampler |
| Largest residual at the end of a phase, slow | ≤ 0.1 % | 0.00003 % | CI, sampler |

The count table is judged at tt only, as the specification holds it to the z-domain transfer there; at slow and fast the counts are 12, 8, 4, 0 and 11, 6, 1, 0. What is not met or not built yet stands in signoff/pending, which CI prints.

## Running it

Two commands do all the set-up on a fresh machine with the EDA tools and the PDK installed. The first runs the main job, the whole channel at the typical corner scanning four panels, and prints its count table. The second builds everything and passes the tests, including `signoff run` on every configuration in signoff/.

```
make table
make test
```

`signoff` is a tool the project needs: it judges the benches' figures against the specification's limits and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: sampler (with csbank, tgate), comparator, selector, phasegen, levelshift, and the analog top channel.sp |
| rtl/ | window_counter.sv |
| benches/ | ngspice decks (table, pair, ripple, power, offset, sampler) and the scripts that turn their samples into figures |
| signoff/ | the locked limits (a copy), the project's configuration and the pending list |
| scripts/ | the counter's synthesis and its SPICE netlister, and two layout rule checks (LU.b latch-up distance, wide-line metal spacing) |
| tests/ | tests of the figure scripts, a counter smoke test, planted faults |
| doc/ | design review and design failures |

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd, dvss | supply | 1.08 to 1.32 V | logic supply and ground |
| clk | in | AVDD | 1 MHz, 50 % duty |
| rst | in | AVDD | high for cycle 0 of each window |
| vth | in | analog | threshold, AVDD/2 from a divider |
| ibias | in | analog | 2 uA sunk into the channel |
| code[2:0] | in | AVDD | Cs = 0.25 pF x (1 + code) |
| sel[1:0] | in | AVDD | electrode e0..e3 |
| e0..e3 | inout | analog | panel electrodes |
| threshold[5:0] | in | DVDD | touch flag asserted when count >= threshold |
| rst_n | in | DVDD | asynchronous reset of the logic |
| count[5:0] | out | DVDD | ones of the last whole window |
| touch, ready | out | DVDD | touch flag; high once a whole window has been counted |

## Verification

The benches are plain ngspice decks driven by `signoff`, with the sources, edges and loads of the architecture: clk and rst through 1 kohm with 5 ns edges, vth from two 100 kohm resistors with 10 pF, ibias 2 uA with 10 Mohm and 1 pF, static pins through 10 kohm, supplies through 1 ohm. Every deck settles for three cycles and counts every window it runs. In the function benches the counter is rtl/window_counter.sv in Icarus through d_cosim, behind a kit buffer on each down-shifted bit; the power bench runs it as kit standard cells from the Yosys netlist that the build makes.

All benches integrate with backward Euler (ngspice method=gear, maxord=1) at reltol 1e-4 and trtol 14, with a 10 ns step limit (2 ns in the power bench). Gear order 2 and the trapezoidal rule stalled with "timestep too small" in many runs on the kit's PSP models, and the power bench stalled at a 10 ns limit (see doc/failures.md). ngspice drops trtol to 1 in any deck with XSPICE devices, and `set xtrtol=14` keeps the function benches at the same bound.

### Stability and start-up

The channel has no feedback amplifier and no self-biased block: the comparator's tail and the phase generator's ramp current are mirrored from the 2 uA that the bench sinks into ibias, so there is no loop whose stability or start-up needs a run of its own.

### Layout rule checks

Two scripts measure a rule on a GDS's flattened top cell with klayout.db and print the worst figure. They need a Python with the klayout module (`$PYTHON_EXE` on this machine), and so do their tests in tests/test_layout_rules.py.

```
$PYTHON_EXE scripts/check_latchup.py LAYOUT.gds CELL
$PYTHON_EXE scripts/check_wide_spacing.py LAYOUT.gds CELL
```

| Script | Figure | Limit |
|---|---|---|
| check_latchup.py | `lu_b_worst_um`, the largest distance from any point of N+ Activ in PWell to a contacted p+ substrate tie | ≤ 20 um (LU.b) |
| check_wide_spacing.py | `wide_spacing_worst_margin_um`, the least space minus the rule beside wide lines: M1.e, M2.e to M5.e, M1.f to M5.f and TM2.bR | ≥ 0 |

The layers are derived as in the kit's DRC deck. The kit's LU.b only flags an N+ shape that has no part within 20 um of a tie, while check_latchup.py holds every point of it to the limit. The distance is found by growing the ties with a 128-sided polygon inside the circle, so it can read high by at most 0.03 %. Spaces up to twice each rule are searched, and a layer with no wide line beside a neighbour is listed as having no case. Each script exits with 0 when the rule holds and 1 when it is broken. It exits with 2 when it cannot judge, for example when the GDS is missing or unreadable, the cell is absent, or the layout has no N+ Activ outside NWell or no metal.

### Planted faults

A planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Row it must fail |
|---|---|---|
| unit2_decoded_from_code0 | unit 2 of the Cs bank decoded from code0 in place of code1, so Cs at code 2 is 0.5 pF | `sampler_cs_code2`, typical corner |

In the CI run above the fault was caught: the patched copy failed `sampler_cs_code2` (faults: 1 of 1 items passed, 591 s). The second circuit fault (one that moves a figure of the model), the layout fault and the logic fault are not built yet and stand in signoff/pending.

### Run time

Seconds of one ngspice thread, measured in the CI run above with eight runs side by side on this machine's eight cores (each run's time from its deck to its last log line), except power:

| Bench | Runs | Simulated a run | Seconds a run | Seconds a window | Run |
|---|---|---|---|---|---|
| table | 3 corners | 4 windows, 136 us | 1383 to 1429 | about 355 | CI |
| pair | 3 corners, 16 samples | 2 windows, 70 us | 746 to 793 | about 390 | CI |
| ripple | 2 frequencies at 2 corners | 5 windows, 169 us | 1636 to 1759 | about 350 | CI |
| ripple at 30 kHz (stretch) | 4 phases at 2 corners | 2 windows, 70 us | 620 to 767 | about 350 | CI |
| offset | 30 samples at 3 corners | the comparator alone, 90 us | about 20 | | CI |
| sampler | 3 corners | 6 share runs of 18.5 us | 657 to 674 | | CI |
| power | tt | 1 window, 37 us | 3144 | 3144 | by hand, with up to five other runs beside it |

A window of the whole channel costs about 350 s of a core, six times the 60 s of the CPU budget in the taycap architecture (Budgets), and the power bench's window costs 52 minutes. Backward Euler at the bound that stays clear of the stalls takes about 1,900 accepted time points a cycle, and each point costs about 1 ms for some 230 PSP devices; the power bench adds some 1,100 standard-cell transistors, all evaluated at every one of the channel's time points. What would bring it down: a kit PSP build without the stalls, so that Gear order 2 could be used (about three times faster in the runs that finished); fewer static devices in the simulation (the Cs decoder and the selector decoder are a third of the channel's devices, though they never switch within a run); and, for power, the counter's DVDD current taken from a run of the standard cells alone, driven by the decisions of a channel run, beside the channel's own run.

The whole of `.ci/run` took 108 minutes (6469 s) in the run above, against an aim of 30. In that run the power deck stopped at its 30-minute limit (signoff/pending). `signoff run` starts its runs in the order of the specification's rows, eight at a time, so the power run starts only after the pair, table, ripple and offset runs, and the planted fault's run follows the whole specification.
