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

Every figure below comes from the schematic (transistors, with the kit's junction areas and estimated wire loads) unless it says extracted or model. The run that made each one is named beside it: **CI** is `.ci/run` on a clean clone of commit d6fdaeb with an empty HOME, on 2026-12-24 (`signoff run` whole, verdict SIGNOFF OPEN with only the power row open, faults 3 of 3 caught, 4103 s on 8 cores). **By hand** names its command.

| Row | Limit | Result | Run |
|---|---|---|---|
| Count of 10, 20, 30, 50 pF at tt (Cs 0.75 pF) | 11–13, 6–8, 2–4, 0–1 | 12, 7, 3, 0 (slow 12, 8, 4, 0; fast 11, 6, 1, 0) | CI, table |
| Largest count rise with Cp, tt / slow / fast | 0 | 0 / 0 / 0 | CI, table |
| Touch flag errors, threshold 10 (function_typical, function_corners) | 0 | 0 at tt, slow and fast | CI, table |
| Least distance of Vx from vth at a decision, tt / slow / fast | recorded | 0.026 / 6.03 / 0.352 mV | CI, table |
| Separation of 15 and 21 pF, tt / slow / fast | ≥ 2 counts | 2 / 2 / 3 | CI, pair |
| Separation of 15 and 21 pF, 16 mismatch samples at tt | ≥ 2 counts | 2 in 15 samples, 3 in one | CI, pair |
| 20 pF count shift, 50 mV ripple at 10 and 100 kHz, tt and slow | ≤ 1 count | 0 | CI, ripple |
| 20 pF count shift, 30 kHz ripple at four phases, tt and slow (stretch) | ≤ 1 count | 0 in all eight runs | CI, ripple |
| Comparator offset sigma, 30 samples, tt / slow / fast | ≤ 10 mV | 4.40 / 4.37 / 4.64 mV | CI, offset |
| Comparator input-referred noise, estimate from .noise (stretch), tt / slow / fast | ≤ 1 mV rms | 239 / 213 / 260 uV rms | CI, noise |
| Power at tt, 20 pF, Cs 0.75 pF | ≤ 60 uW | 40.3 uW (39.4 AVDD with bias, 0.96 DVDD) with the earlier 109-cell counter; not measured in CI, where the deck stops at its 5-minute limit (signoff/pending) | by hand, power deck at tt |
| Cs error at codes 0 to 7, tt | ±1 % | −0.38, −0.31, −0.18, −0.12, −0.08, −0.05, −0.02, +0.01 % | CI, sampler |
| Cpy at code 2, tt | ≤ 45 fF | 33.6 fF | CI, sampler |
| y above AVDD / lowest top plate, fast, codes 0, 2, 7 | ≤ 300 mV / ≥ −300 mV | 145 mV / −166 mV | CI, sampler |
| Largest residual at the end of a phase, slow, codes 0, 2, 7 | ≤ 0.1 % | 4.3e-6 % | CI, sampler |
| Self-checking logic bench / unknown outputs after reset | 0 / 0 | 0 / 0 | CI, logic |
| Routed counter, worst setup / hold slack over slow and fast, 5 % derate | ≥ 0 ns | 378.06 / 0.185 ns | CI, flow |
| Routed counter, routing, antenna and DRC violations | 0 | 0 (15 global density markers left to the chip's fill) | CI, flow |
| Model against transistors (extracted sampler and comparator), 10 to 50 pF by 5 pF, code 2, tt / slow / fast | ≤ 1 count | 0 / 0 / 0 | by hand, `signoff sim layout/core.toml model`, 2026-12-24 |
| Best code's least separation over 5 pF steps, 15 to 50 pF (stretch, model), tt / slow / fast | ≥ 1 count | 1 / 2 / 2 | by hand, as above |
| Sampler, offset and pair at six crossings of the ranges (doc/crossings.md) | the slow and fast bars above; separation ≥ 2 counts | all met: residual ≤ 4.7e-5 %, y ≤ 147 mV, top plates ≥ −170 mV, separation 2 or 3, offset −0.5 mV without mismatch | by hand, `signoff run` of the crossings configuration at commit ac8d312, 2026-12-24 |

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
| build/lvs/ | made by `make lvs`: the LVS sources of the sampler and comparator, their schematics less the cparasitic wire loads (scripts/lvs_source.py) |
| rtl/ | window_counter.sv |
| flow/ | the counter's run through the kit's stock OpenROAD flow (run.sh, its config.mk and constraints) and its per-corner timing script; all output goes to build/flow |
| benches/ | ngspice decks (table, pair, ripple, power, offset, sampler) and the scripts that turn their samples into figures |
| signoff/ | the locked limits (copies), the schematic configuration and the pending list |
| layout/ | the drawing of the sampler and comparator (core.py), the core configuration (core.toml, run by `make core`, not in CI) and the PNG renderer |
| crossings/ | the configuration of the crossings of the specification's ranges (crossings.toml, run by `make crossings`, not in CI) and drive_check.sh, the device check that chose the temperatures of the sf and fs crossings |
| scripts/ | the counter's synthesis and its SPICE netlister, the flow's figures, two layout rule checks (LU.b latch-up distance, wide-line metal spacing), and crossings_doc.py, which writes doc/crossings.md from the crossings' run |
| tests/ | tests of the figure scripts, a counter smoke test, planted faults |
| model/ | the real-number model of the channel, its readout with the counter, and the count-table top |
| doc/ | the datasheet, its plots and count tables, design review, design failures and the crossings' results (crossings.md) |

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

The benches are plain ngspice decks driven by `signoff`, with the sources, edges and loads of the architecture: clk and rst through 1 kohm with 5 ns edges, vth from two 100 kohm resistors with 10 pF, ibias 2 uA with 10 Mohm and 1 pF, static pins through 10 kohm, supplies through 1 ohm. Every deck settles for three cycles and counts every window it runs. In the function benches the counter is rtl/window_counter.sv in Icarus through d_cosim, behind a kit buffer on each down-shifted bit; the power bench runs it as kit standard cells from the flow's own synthesis (ORFS `make synth`, which `make rtl` runs), so it simulates the netlist that the flow places and routes.

All benches integrate with Gear order 2 at reltol 1e-4 and trtol 1, with a 10 ns step limit (2 ns in the power bench). At ngspice's default truncation bound Gear order 2 and the trapezoidal rule stalled with "timestep too small" in many runs on the kit's PSP models (see doc/failures.md). Backward Euler at trtol 14, which the first channel used, ran every bench but costs about 1.7 times as much a window. ngspice drops trtol to 1 in any deck with XSPICE devices, and `set xtrtol=1` states that bound for the function benches.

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

### Drawn core

The sampler and the comparator are drawn by layout/core.py with IHP's PCells (`make layout`, which also renders doc/sampler_layout.png and doc/comparator_layout.png through layout/render.py; the PNGs in doc/ are copies of those outputs and the GDS is never committed). The drawing code sits in layout/sampler_cell.py and layout/comparator_cell.py, which layout/core.py calls.

- Sampler: the eight Cs units sit in the 3 x 3 centre of a 5 x 5 MIM array, with unit 1 in the middle, the group of four on the edge middles and the group of two on opposite corners, so every switched group is centred on the array. Unit 0 and a dummy tied to z take the two remaining corners, and a ring of 16 dummies with both plates on avss surrounds them. The switches sit in one row of NMOS and one of PMOS below the array.
- Comparator: the preamp pair and the StrongARM's input pair are each a cross-coupled quad of half devices, and the PMOS loads and the latch are mirrored about the pair's axis.

| Cell | DRC | LVS | Area | Wiring | Run |
|---|---|---|---|---|---|
| sampler | no violation | match, 54 devices, 12 ports | 10,220 um2 | 371.2 fF | by hand, `make core` steps drc, lvs, pex, 2026-12-24 |
| comparator | no violation | match, 30 devices, 7 ports | 968.8 um2 | 60.5 fF | by hand, as above |

The sampler bench on the extracted sampler at tt and code 2 (`signoff sim layout/core.toml sampler --corner tt --at code=2`, 2026-12-24) gives Cs 0.754 pF (+0.53 %, met), Cpy 81.1 fF against the 45 fF budget (missed; 33.6 fF on the schematic in the CI run above), a y overshoot of 53 mV and a lowest top plate of -101 mV at tt. The layout therefore loads y with about 47 fF more than the schematic's estimate, and that stands in signoff/pending. The layout labels the inner nets that the benches probe (y, z and the unit top plates) with text, so that the flat extracted netlist keeps their names.

The two layout rule checks gave LU.b worst distances of 6.0 um (sampler) and 15.8 um (comparator), and a least wide-line margin of +0.20 um (sampler, Metal5), with no wide-line case in the comparator.

The core configuration, layout/core.toml, holds the locked core limits (signoff/core.limits.toml) and the project's rows on the extracted sampler. It lies outside signoff/ so that CI does not run it: its benches would cost far more than the CPU budget allows (Run time). `make core` runs the two layout rule checks on both cells and then `signoff run layout/core.toml`.

### Crossings

The specification's ranges are also crossed where the three corners do not reach (slow and cold with typical or bcs passives, fast and hot at low supply or with wcs passives, sf hot and fs cold at 3.0 V). `make crossings` runs the sampler, offset and pair benches once at each crossing through crossings/crossings.toml, three ngspice runs at a time, and writes doc/crossings.md from the report, with the run that made it. It takes about two hours of one core (45 minutes on three) and is not part of CI.

### Planted faults

A planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Row it must fail |
|---|---|---|
| code_bus_reversed | the code bus reversed where the sampler instantiates the Cs bank; codes 0, 2 and 7 read the same, code 1 gives 1.25 pF | `sampler_cs_code1`, typical corner |
| select_switch_oversized | the seven unit select switches instantiated as the share switch (tgate) in place of tgate_select; Cpy, one of the model's parameters, rises to 54.8 fF at code 2 (`signoff sim` sampler at tt, code 2, on a patched copy, 2026-12-24) | `sampler_cpy`, typical corner |
| window_off_by_one | the counter's window constant 31 in place of 32, so the count leaves out cycle 32 | `logic_bench` |

The fault replaces the earlier one (unit 2 decoded from code0), which the binary bank removed with its decoder; the CI run of 59de4a3 caught that one in 591 s. The layout fault is not built yet. The Cpy fault changes the schematic sampler, while the model bench runs on the drawn one in the core configuration, outside CI, so no fault yet moves a figure of that model. Both stand in signoff/pending.

### Model and logic

The real-number model (model/channel_model.sv) computes Vx(n) from Gp1 to Gp3 with each code's Cs, Cpy and Cpx, the comparator's offset and AVDD, all given as plusargs. model/readout_model.sv feeds its decisions through the down-shifters' delay into rtl/window_counter.sv, and model/model_table.sv prints the count for every code and every Cp from 10 to 50 pF. tests/test_model.py holds it to the architecture's reference counts (12, 10, 7, 7, 3, 0 at 10, 15, 20, 21, 30 and 50 pF).

The model bench (benches/model.py, a command bench of the core configuration) runs at one corner:

- a share run of the whole front end for each code, with a known reference panel on e0 at 4 and 8 times the nominal Cs, from which Cs, Cpy and Cpx are fitted;
- the offset deck on the extracted comparator with no mismatch;
- three selector scans of the channel at code 2 over 10 to 50 pF in 5 pF steps, each count checked against the decisions that its margin samples imply;
- the model three times (ideal, with the extracted parasitics, and with each code's Cs error and the offset), written to count_tables.csv.

It prints `max_count_error` and `least_separation` with the fitted parameters. Run by hand at tt, slow and fast on 2026-12-24 (`make model-runs`), the model matched the transistors at every Cp and corner (0 counts), and the best code separated every 5 pF step by 1, 2 and 2 counts. `make plots` turns those runs into doc/count_vs_cp.png, doc/offset_histogram.png and doc/count_tables.md. It needs matplotlib (`python3 -m pip install matplotlib`), which neither the main job nor the tests use. doc/datasheet.md gathers the figures.

The logic command bench (benches/logic.sh) runs the self-checking bench benches/logic_bench.sv, which drives the model and the counter through windows at several Cp and codes with threshold changes and rst_n pulses and checks each count, touch and ready against its own tally of the model's decisions, and the Icarus reset test benches/logic_reset.sv, which counts unknown output bits after rst_n from unknown, random and reached states.

### Routed counter

`make flow` (or the flow bench) runs flow/run.sh: the kit's stock OpenROAD flow for ihp-sg13g2 from its own folder, with every result under build/flow, then the kit's minimal KLayout deck on the GDS. The flow repairs at the slow and fast corners at once. The figures are then taken from the routed database with its extracted SPEF, in OpenSTA with one corner loaded at a time and a 5 % derate on every delay. The constraints give the shifted clock its 1 us period (the counter acts on the falling edge), and d and rst up to 50 ns of skew either way against it, as each down-shifter takes up to 50 ns at slow. threshold and rst_n are static, and the outputs carry 50 fF. The violation count adds the router's markers, the antenna checker's nets, the KLayout markers and the slew, capacitance and fanout violators at both corners. The deck's global density and coverage rules are counted apart and left out, because they apply to the chip after fill: the bare 112 um block breaks all 15 of them. The whole run takes about 2 minutes on 2 cores.

## Run time

A window of the whole channel costs several times the 60 s of one core that the CPU budget allows (taycap architecture, Budgets). Device evaluation of some 190 PSP devices is 85 % of it, at about 1.3 ms a Newton iteration. Three attempts to bring it down were recorded on the 10 pF window of the table deck at tt, each run in a scratch copy of the project with three to five other ngspice runs beside it (doc/failures.md has the details):

| Attempt | Seconds a window at tt | Outcome |
|---|---|---|
| Backward Euler, reltol 1e-4, trtol 14 (the first channel's settings), unbuffered binary bank | 538 | ran every bench at every corner and sample of the first channel |
| 1. Trapezoidal rule, reltol 1e-4, trtol 1 | 232 | Vx at the first six decisions within 0.02 mV of the present settings; stalled at the slow corner (2.532 us, node xchan.xlsd.shifted); at trtol 7 it stalled at tt |
| 2. Gear order 2, reltol 1e-4, trtol 1 | 306 (slow 294, fast 268) | counted at all three corners; now the benches' setting (see below) |
| 3. Cs bank as binary groups with code buffers, 38 fewer static devices | 504 against 621 for the thermometer bank, three runs side by side | kept; Vx at all 32 decisions within 0.005 mV of the thermometer bank; the planted fault moved to the reversed code bus |

None of them reaches 60 s, so the core configuration stays out of CI and the window cost stands in signoff/pending. The benches now run Gear order 2 at trtol 1 with the buffered binary bank, because on this machine backward Euler made a CI run longer than its 120-minute limit: a clean-clone run of commit 289b567 under backward Euler had not finished the first two-window pair runs after 22 minutes, which puts its 86 windows past two hours on 8 cores. That run was stopped there. The nodes that leave the rails at clock edges in the run that stalled (z, the preamp outputs and three stack nodes, doc/failures.md) are the next place to look.

The power deck now stops at a 5-minute limit in place of 30, since it cannot finish in CI either way, and the planted fault reruns one sampler run at tt in place of the whole sampler bench. The last whole `.ci/run` that finished took 108 minutes (6469 s) on 8 cores, on commit 59de4a3 with the 30-minute power run. The landing check of commit 742f823 (Gear order 2, the buffered binary bank) passed in 4712 s. The clean-clone `.ci/run` of commit d6fdaeb, with the logic, flow, noise and the two new faults added, took 4103 s on 8 cores (spec 3911 s, faults 164 s), so the 30-minute aim is still missed.
