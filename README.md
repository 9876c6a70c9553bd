# taycap

taycap is the capacitance-to-digital readout channel of a handheld display's touch controller, on IHP SG13G2. A first-order passive sigma-delta modulator uses the panel electrode itself (Cp, 10 to 50 pF) as its summing capacitor, so the channel needs no integrating amplifier. Each cycle of a 1 MHz clock a sampling capacitor Cs is charged to AVDD or to nothing, as the last decision sets, and then shares its charge with the panel. A comparator decides the panel voltage against AVDD/2, and a 1.2 V counter counts the one-decisions over a 33-cycle window. The count falls as Cp grows, and a touch flag compares it with a threshold pin.

In mutual-capacitance mode the same comparator, sampler and counter measure the mutual capacitance Cm between a transmit row (TX) and the selected receive column (RX) of a matrix panel. The loop then balances charge without leaks: RX and the sampler's top plate y are held at the tracked V(x) while they are away from x, the bottom plate z steps from AVDD to 0 in every cycle, and the selected TX row rises after a zero decision. A window of M cycles counts about M (1 - Cs/Cm), whatever the column's own capacitance Crx.

```
 e0..e3 ─[selector]─ x ─┬─[S3 ph2]─ y ─[S1 ph1]─ yref ─[modemux]─ AVDD (self) or hold (mutual)
 (panel)                │           │
                   [S5 rst]     Cs bank (code[2:0])
                        │           │
                        │           z ─[S2 ph1]─ zref ─[modemux]─ d (self) or AVDD (mutual)
                        │           z ─[S4 ph2z]─ 0
                        └──► comparator (x against vth) ──► d
 clk ─► phasegen ─► ph1, ph2, ph2z, clkc          ibias ─► comparator, phasegen, rxhold
 d, clk, rst ─► levelshift (three bits) ─► window_counter ─► count[8:0], touch, ready

 mutual mode only:
 x ─► rxhold (tracks in ph2, holds in ph1) ─► hold ─► selected e0..e3 in ph1, and yref
 ph1, ph2 ─► latephase ─► ph1_late, ph2_late, ph2z_late (S4 in mutual mode)
 d, row[2:0], ph1_late, ph2_late ─► txdrive ─► tx0..tx7
```

## Results

Every figure below comes from the schematic (transistors, with the kit's junction areas and estimated wire loads) unless it says extracted or model. The run that made each one is named beside it: **CI** is `.ci/run` on a clean clone of commit eacd8c3 with an empty HOME and a read-only copy of the shared folder beside it, on 2026-12-26: 232 unit tests and the counter smoke test passed, `signoff run signoff/taycap.toml` ended SIGNOFF PASS (32 of 32 rows, faults 3 of 3 caught), `signoff run signoff/core.toml` SIGNOFF PASS (DRC, LVS and extraction clean, 18 of 18 rows met, faults 2 of 2 caught) and `signoff run signoff/mutual.toml` SIGNOFF OPEN (12 of 13 rows met, the 13th, mutual_hold_50pf, on signoff/pending; fault 1 of 1 caught), in 5358 s on 8 cores. **By hand** names its command.

| Row | Limit | Result | Run |
|---|---|---|---|
| Count of 10, 20, 30, 50 pF at tt (Cs 0.75 pF) | 11–13, 6–8, 2–4, 0–1 | 12, 7, 3, 0 (slow 12, 8, 4, 0; fast 11, 6, 1, 0) | CI, table |
| Largest count rise with Cp, tt / slow / fast | 0 | 0 / 0 / 0 | CI, table |
| Touch flag errors, threshold 10 (function_typical, function_corners) | 0 | 0 at tt, slow and fast | CI, table |
| Least distance of Vx from vth at a decision, tt / slow / fast | recorded | 0.204 / 6.62 / 1.389 mV | CI, table |
| Separation of 15 and 21 pF, tt / slow / fast | ≥ 2 counts | 2 / 2 / 3 | CI, pair |
| Separation of 15 and 21 pF, 16 mismatch samples at tt | ≥ 2 counts | 2 in every sample | CI, pair |
| 20 pF count shift, 50 mV ripple at 10 and 100 kHz, tt and slow | ≤ 1 count | 0 at the phase run (the sine starting with the window); the shift depends on the phase | CI, ripple |
| 20 pF count shift, 30 kHz ripple at four phases, tt and slow (stretch) | ≤ 1 count | 0 in all eight runs | CI, ripple |
| Comparator offset sigma, 30 samples, tt / slow / fast | ≤ 10 mV | 4.38 / 4.48 / 4.27 mV | CI, offset |
| Comparator offset sigma, extracted comparator, 30 samples, tt / slow / fast | ≤ 10 mV | 3.26 / 3.27 / 3.29 mV | CI, core offset |
| Comparator offset without mismatch, drawn less schematic, tt (offset deck, clock from the clk pin through 1 kohm with 5 ns edges) | within ±1 mV | −0.161 mV (−0.190 drawn, −0.029 schematic); fails the bar when the comparator is clocked by the phase generator's clkc, as in the channel | CI, core model_check |
| Separation of 15 and 21 pF, extracted sampler and comparator, tt / slow / fast | ≥ 2 counts | 3 / 2 / 3 | CI, core pair |
| Comparator input-referred noise, estimate from .noise (stretch), tt / slow / fast | ≤ 1 mV rms | 98 / 85 / 111 uV rms | CI, noise |
| Power at tt, 20 pF, Cs 0.75 pF | ≤ 60 uW | 44.62 uW (43.02 AVDD with bias, 1.603 DVDD with the routed 280-cell counter) | CI, power |
| Down-shift delay at slow, clock tree's root buffer as the clk load | < 50 ns | 2.67 ns (clk falling), at most 2.67 ns over the three down-shifters; 2.28 ns at tt (CI) | by hand, `signoff sim signoff/taycap.toml power --corner slow -j 1`, 2026-12-25, after the excursion mends, on the mutual mode's receive channel and the 280-cell counter |
| Lowest z, reset cycle and the shares after it, codes 0, 2, 7, tt / slow / fast | ≥ −300 mV | −91 / −72 / −110 mV | CI, excursion |
| Highest preamp output above AVDD, codes 0, 2, 7, tt / slow / fast | ≤ 300 mV | −298 / −507 / −81 mV (always below AVDD) | CI, excursion |
| Lowest z / highest preamp output, extracted sampler and comparator, tt / slow / fast | ≥ −300 mV / ≤ 300 mV | −100 / −98 / −106 mV; −329 / −527 / −127 mV | CI, core excursion |
| Cs error at codes 0 to 7, tt | ±1 % | −0.54, −0.39, −0.24, −0.16, −0.11, −0.07, −0.04, +0.01 % | CI, sampler |
| Cpy at code 2, tt | ≤ 45 fF | 33.3 fF | CI, sampler |
| Cs error at codes 0 to 7, tt, extracted sampler | ±1 % | +0.02, +0.32, +0.40, +0.40, +0.49, +0.52, +0.54, +0.57 % | CI, core sampler |
| Cpy at code 2, tt, extracted sampler | ≤ 45 fF | 40.4 fF | CI, core sampler |
| Cpy of the model's own fit at code 2, tt, extracted core | ≤ 45 fF | 42.4 fF | CI, core model_check |
| y above AVDD / lowest top plate, fast, codes 0, 2, 7 | ≤ 300 mV / ≥ −300 mV | 150 mV / −158 mV | CI, sampler |
| Largest residual at the end of a phase, slow, codes 0, 2, 7 | ≤ 0.1 % | 3.3e-5 % | CI, sampler |
| Self-checking logic bench / unknown outputs after reset | 0 / 0 | 0 / 0 | CI, logic |
| Routed counter, worst setup / hold slack over slow and fast, 5 % derate | ≥ 0 ns | 377.82 / 0.187 ns | CI, flow |
| Routed counter, routing, antenna and DRC violations | 0 | 0 (15 global density markers left to the chip's fill) | CI, flow |
| Model against transistors (extracted sampler and comparator), 10 to 50 pF by 5 pF, code 2, tt / slow / fast | ≤ 1 count | 0 / 0 / 1 (at fast 10 pF: model 12, transistors 11) | CI, core model |
| Best code's least separation over 5 pF steps, 15 to 50 pF (stretch, model), tt / slow / fast | ≥ 1 count | 1 / 1 / 2 | CI, core model |
| Drawn cells: DRC, LVS, area | 0 errors, match | no violation and a match for both; sampler 11,183 um2, comparator 1,046 um2 | CI, core |
| Sampler, excursion, offset and pair at six crossings of the ranges (doc/crossings.md) | the slow and fast bars above; separation ≥ 2 counts | all met: residual ≤ 3.3e-5 %, y ≤ 147 mV, top plates ≥ −148 mV, z ≥ −107 mV, preamp outputs at least 167 mV below AVDD, separation 2 or 3, offset 0 to 0.001 mV without mismatch | by hand, `make crossings` at commit 64d9789, 2026-12-25, before the mutual mode; not run again since |
| Mutual mode: touch separation, Cm 2.0 against 1.7 pF, Crx 20 pF, code 3, M = 64, tt | ≥ 5 counts | 6 (32 and 26; z-domain 32 and 26) | CI, mutual scan 0 |
| Mutual mode: Crx rejection, 10 against 50 pF, Cm 2.0 pF, tt | ≤ 1 count | 1 (32 against 31 and 31; z-domain 0) | CI, mutual scan 1 |
| Mutual mode: settle, first window after the column reset against the next, Crx 50 pF, tt | ≤ 1 count | 0 (31 and 31; z-domain 0) | CI, mutual scan 1 |
| Mutual mode: hold error, Crx 10 / 50 pF, tt | ≤ 2 mV | 0.79 mV / **11.2 mV, unmet** (signoff/pending) | CI, mutual scan 1 |
| Mutual mode: hold error over 12 cycles, Crx 10 pF, tt (the planted fault's row) | ≤ 2 mV | 0.79 mV | CI, mutual scan 2 |
| Mutual mode: power, Crx and TX row 20 pF, code 3, tt | ≤ 400 uW | 383 uW | CI, mutual scan 0 |
| Whole analog top in self mode, 20 pF, code 2, tt | the count table's 6–8 | 7 | CI, whole |
| Hold buffer's phase margin, 10 and 50 pF, tt / slow / fast | ≥ 60 degrees | 95.7 and 101.2 / 97.1 and 103.9 / 94.8 and 99.4 degrees | CI, rxhold_loop |
| Row drivers: 10–90 % rise / fall into 50 pF, slow | ≤ 30 ns | 22.5 / 21.4 ns (tt 18.7 / 20.5, fast 15.8 / 19.8) | CI, txdrive |
| Row drivers: largest excursion of a row held at 0 / cycles not following the decision, tt, slow, fast | ≤ 50 mV / 0 | 2.97 mV / 0 | CI, txdrive |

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
| spice/ | one hand-written subcircuit a block: sampler (with csbank, tgate), comparator, selector, phasegen, levelshift and modemux, which the receive channel channel.sp instantiates, and rxhold, latephase and txdrive, which the analog top taycap.sp adds to it |
| build/lvs/ | made by `make lvs`: the LVS sources of the sampler and comparator, their schematics less the cparasitic wire loads (scripts/lvs_source.py) |
| rtl/ | window_counter.sv |
| flow/ | the counter's run through the kit's stock OpenROAD flow (run.sh, its config.mk and constraints) and its per-corner timing script; all output goes to build/flow |
| benches/ | ngspice decks (table, pair, ripple, the power window and replay, offset, sampler, excursion, the model's shares and scans, and for the analog top whole, mutual, rxhold_loop and txdrive), the command benches of the model (model.py, and the short model_check.py), of power (power.py) and of the mutual mode (mutual.py, which runs the column scan's two decks at once), and the scripts that turn their samples into figures |
| signoff/ | the locked limits (copies), the schematic configuration (taycap.toml), the drawn core's configuration (core.toml), the mutual mode's configuration (mutual.toml) and the pending list |
| build/layout/ | made by `make gds`: the GDS of the sampler and comparator, never committed |
| layout/ | the drawing of the sampler and comparator (core.py) and the PNG renderer |
| crossings/ | the configuration of the crossings of the specification's ranges (crossings.toml, run by `make crossings`, not in CI) and drive_check.sh, the device check that chose the temperatures of the sf and fs crossings |
| scripts/ | the counter's synthesis and its SPICE netlister, the flow's figures, two layout rule checks (LU.b latch-up distance, wide-line metal spacing), crossings_doc.py, which writes doc/crossings.md from the crossings' run, and run_times.py, which sums the ngspice time of a signoff run by bench |
| tests/ | tests of the figure scripts, a counter smoke test, planted faults |
| model/ | the real-number model of the channel, its readout with the counter, and the count-table top |
| doc/ | the datasheet, its plots and count tables, design review, design failures and the crossings' results (crossings.md) |

## Ports

The analog top is spice/taycap.sp; the self-mode benches run its receive channel, spice/channel.sp, alone (Verification).

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd, dvss | supply | 1.08 to 1.32 V | logic supply and ground |
| clk | in | AVDD | 1 MHz, 50 % duty |
| rst | in | AVDD | self mode: high for cycle 0 of each window; mutual mode: high for cycle 0 of an RX column only |
| vth | in | analog | threshold, AVDD/2 from a divider |
| ibias | in | analog | 2 uA sunk into the channel |
| code[2:0] | in | AVDD | Cs = 0.25 pF x (1 + code) |
| sel[1:0] | in | AVDD | electrode e0..e3 (the RX column in mutual mode), changed only within 20 ns after rst rises |
| mode | in | AVDD | static: 0 self mode, 1 mutual mode |
| row[2:0] | in | AVDD | TX row tx0..tx7 in mutual mode, changed only while no row is high (from ph1_late to ph2_late) |
| e0..e3 | inout | analog | panel electrodes, or RX columns |
| tx0..tx7 | out | AVDD | TX rows, held at 0 in self mode and when not selected |
| threshold[8:0] | in | DVDD | touch flag asserted when count >= threshold |
| mutual | in | DVDD | static: the counter's mode, as mode |
| length[1:0] | in | DVDD | static: mutual window M = 32, 64, 128 or 256 counted cycles |
| rst_n | in | DVDD | asynchronous reset of the logic |
| count[8:0] | out | DVDD | ones of the last whole window, saturating at 511; bits 8 to 6 are 0 in self mode |
| touch, ready | out | DVDD | touch flag; high once a whole window has been counted |

In mutual mode the counter takes rst as the column start, discards cycle 0 and a settle of 48 cycles, and then counts windows of M cycles back to back without rst; each registers on the falling edge that samples the next window's first decision. mutual and length change only while rst_n is low or during a settle.

## Verification

The benches are plain ngspice decks driven by `signoff`, with the sources, edges and loads of the architecture: clk and rst through 1 kohm with 5 ns edges, vth from two 100 kohm resistors with 10 pF, ibias 2 uA with 10 Mohm and 1 pF, static pins through 10 kohm, supplies through 1 ohm. Every deck settles for three cycles and counts every window it runs. In the function benches the counter is rtl/window_counter.sv in Icarus through d_cosim, behind a kit buffer on each down-shifted bit. The power bench's replay run uses the routed counter as kit standard cells, clock tree included (Routed counter), so it simulates the logic that the flow lays out.

All benches integrate with Gear order 2 at reltol 1e-4 and trtol 1, with a 10 ns step limit. At ngspice's default truncation bound Gear order 2 and the trapezoidal rule stalled with "timestep too small" in many runs on the kit's PSP models, and so did every looser setting tried since, the trapezoidal rule at trtol 1 included, which stalled in 5 of 148 runs of a CI run (see doc/failures.md). Backward Euler at trtol 14, which the first channel used, ran every bench but costs about 1.7 times as much a window. ngspice drops trtol to 1 in any deck with XSPICE devices, and `set xtrtol=1` states that bound for the function benches.

### Receive channel and analog top

The analog top, spice/taycap.sp, is the receive channel (spice/channel.sp) with the mutual mode's hold buffer, late phases and row drivers beside it; the first three and their wire loads form its receive side (taycap_rx), which the mutual bench shares. In self mode those three blocks are idle: their outputs sit at 0 and they load the channel's nets only by junctions and gates (the track switch on x, the hold switches on e0..e3, one gate on d and the switch gates on the phases). ngspice evaluates every MOS device at every Newton iteration, switching or not, so the self-mode benches run the receive channel alone, and one window of the whole top in self mode (bench whole, 20 pF at code 2, tt) holds that it counts as the channel does (row whole_count_20pf, the count table's 20 pF band). doc/failures.md gives the costs that led to this split.

### Mutual mode

The mutual bench (benches/mutual.sp, run by the command benches/mutual.py) runs the analog top at code 3 with M = 64 on a panel as the frame will see it: RX columns of 10, 20, 50 and 20 pF on e0 to e3, each including its Cm to the six rows held at 0, and TX row 0 with 2.0 pF and row 1 with 1.7 pF to every column and 20 pF of their own. It is the short deck of the architecture (Mutual-capacitance mode): the scans drive rows 0 and 1 only, so the deck's top (taycap_rows01) is spice/taycap.sp's receive side (taycap_rx: the receive channel, the hold buffer, the late phases and their wire loads) with the row drivers' control block (txcontrol) and rows 0 and 1 (txrow) of the eight, and the six idle rows' inputs stand as the load that they put on fire and on the row decode, 22.2 fF on fire and 6.3 fF an input on the decode lines. Those are the charges that the six idle txrow blocks drew over a 3.3 V edge at tt with 1 ns edges and row 0 selected (73.2 fC on fire, 62.7 fC on row0 or row0_n; scratch deck, 2026-12-27). The whole bench runs the top with all eight drivers. Side by side at tt, scan 2 took 665 s on this top against 785 s on the whole top, with a hold of 0.793 mV against 0.791 (`signoff sim signoff/mutual.toml mutual --at scan=2`, 2026-12-27). Each column starts with a column reset (rst for cycle 0, which closes S5), a settle of 48 cycles that the counter discards, and then windows of 64 cycles back to back. Run scan 0 scans the 20 pF column with row 0 and then row 1, whose pins change in the ph1 of the second window's first cycle. Run scan 1 is two ngspice runs that the command starts at once: the 50 pF column with row 0 twice, and the 10 pF column with row 0 once (deck scan 3), each from its own column reset; the command judges the 10 pF count against both 50 pF counts. Each count is checked against the down-shifted decisions of its own window. The hold error is the largest gap, over every cycle of a window, between RX or y at the end of ph1 (495 ns into the cycle) and x 2 ns before the cycle starts, where the buffer's track switch opens. Power is taken over scan 0's first window from both supplies, the bias included and the threshold divider not; the counter runs in Icarus, so its own DVDD current (about 1.6 uW in self mode) is not in it.

| Row | Figure | Limit | z-domain |
|---|---|---|---|
| mutual_touch_separation | count at Cm 2.0 pF less count at Cm 1.7 pF, Crx 20 pF | ≥ 5 counts at tt | 32 and 26, so 6 |
| mutual_crx_rejection | largest difference of the 10 pF window from either 50 pF window, Cm 2.0 pF | ≤ 1 count | 32, 32 and 32, so 0 |
| mutual_settle | first window after the column reset against the next, Crx 50 pF | ≤ 1 count | 0 |
| mutual_hold_10pf, _50pf | hold error at Crx 10 and 50 pF | ≤ 2 mV | |
| mutual_power | both supplies over a Cm 2.0 pF window, Crx and the TX row 20 pF | ≤ 400 uW at tt | |

The z-domain counts come from the architecture's leak-free transfer with the sampler bench's Cs at code 3 (0.9987 pF), 30 fF on y, 200 fF on x, x from 0 at the column reset, a settle of 48 cycles and M = 64. The rows hold at tt only while the mode is a first cut; the slow and fast corners, the Cm range, the buffer's offset under mismatch and the model's mutual rows stand on signoff/pending.

spice/txdrive.sp is one control block (txcontrol: the mode inverse, the gate on d, the row pulse latch and the row decode) and eight rows of one driver (txrow); the txdrive bench gave the same figures at tt, slow and fast with its eight rows written out in one subcircuit and as eight txrow blocks (signoff sim, 2026-12-27). The row drivers have a bench of their own (benches/txdrive.sp): eight rows of `crow` each, with 2 pF to a common floating 10 pF column, decisions 1 0 0 0 1 0 1 0 over eight cycles, a row change and a fall into self mode. It prints the worse 10 to 90 % rise and fall of the selected row (rows txdrive_edges and txdrive_fall, 30 ns at slow into 50 pF), the largest excursion of a row held at 0 (txdrive_held_rows, 50 mV) and the cycles in which the selected row did not follow the decision (txdrive_wrong_edges, 0).

### Stability and start-up

The hold buffer (spice/rxhold.sp) is the channel's one feedback amplifier: a PMOS-input OTA with a wide-swing cascode NMOS mirror, connected as a unity-gain follower, whose load capacitance (the chosen RX column, y through S1, and 2 pF on its own line) is its only compensation. The bench benches/rxhold_loop.sp holds the buffer in ph1 with one column closed, drives the held level with an AC source and takes the loop gain from the closed-loop answer H as T = H/(1 - H), which holds because the whole output is fed back. Row rxhold_phase_margin requires 60 degrees with 10 and 50 pF on the column at tt, slow and fast.

| Corner | Phase margin, 10 pF | Phase margin, 50 pF | Unity gain, 10 / 50 pF | DC gain |
|---|---|---|---|---|
| tt | 95.7 degrees | 101.2 degrees | 4.14 / 1.09 MHz | 68.3 dB |
| slow | 97.1 degrees | 103.9 degrees | 4.65 / 1.25 MHz | 69.0 dB |
| fast | 94.8 degrees | 99.4 degrees | 3.83 / 1.00 MHz | 67.8 dB |

(`signoff sim signoff/mutual.toml rxhold_loop --corner CORNER --at cload=LOAD`, 2026-12-25.) No start-up row applies: nothing in the channel is self-biased. The comparator's tail, the phase generator's ramp current and the hold buffer's bias are all mirrored from the 2 uA that the bench sinks into ibias, and the buffer's mirror is switched off in self mode.

### Power

The power bench (benches/power.py, a command bench) measures one 20 pF window at code 2 in two runs on one core:

- The window run (benches/power_window.sp) is the receive channel with the counter in Icarus, as in the table deck. It gives the AVDD power from 3 to 36 us, which includes the 2 uA bias but not the threshold divider, and it records d, clk and rst at the down-shifters' inputs.
- The replay run (benches/power_replay.sp) holds only the three down-shifters and the routed 280-cell counter on DVDD, so the clk down-shifter drives the clock tree's root buffer and d and rst drive the flow's input buffers. The recorded levels drive them as PWL sources through 1 kohm each, so all DVDD current comes from this run, over the same interval.

Every PWL corner is a breakpoint, so the recorded waveforms are thinned to the corners that keep them within 5 mV, about 1,400 for the window. The script checks the Icarus count against the window's own down-shifted decisions, as the function benches do, and then checks that the standard-cell counter reads the same count, touch flag and ready at the window's read-out (36.8 us), which shows that the replay really drove the counter. It fails, and prints no total, when a run fails or stalls, a measure is missing or the counts differ.

The replay also measures each down-shifter's delay, from AVDD/2 at its input to DVDD/2 at its output, on the first rising and falling edge after the settling cycles. `clk_shift_ns` is the larger of the clk down-shifter's two and `shift_ns` the largest of all six. A rising delay can be negative, because the thick-oxide NMOS switches the output before the input reaches AVDD/2. The budget of 50 ns is held at slow (DVDD 1.08 V, ss, -40 C), which is where the flow's constraints take the down-shifters' skew from.

| Corner | AVDD with bias | DVDD | Total | Count | clk_shift_ns | Window run | Replay run | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 43.02 uW | 1.603 uW | 44.62 uW | 7 | 2.28 | 177 s | 1217 s | CI (beside other runs) |
| slow | 36.70 uW | 1.251 uW | 37.95 uW | 8 | 2.67 | 159 s | 1238 s | `signoff sim signoff/taycap.toml power --corner slow -j 1`, 2026-12-25, on the 9-bit counter and the receive channel of this commit's sources, with other work on the machine |

The slow figures are the row "Down-shift delay at slow" of the results table. The routed counter grew from 141 to 280 cells with the 9-bit count, the mutual mode's windows and their pins, and the DVDD power at tt from 1.071 to about 1.6 uW, so the replay takes about 1,240 s where it took 900 to 1,000 s. The bench's time-out, 103 minutes, is its two runs at tt in the clean-clone CI of c1cf50f (42.6 minutes beside eight other runs) times 2.4.

The excursion mends of commit 64d9789 raised the AVDD power at tt from 39.02 to 42.15 uW. One window of the power deck with each block on its own metered supply (scratch copies of the sources before and after the mends, `signoff sim` at tt, 2026-12-25) puts the whole rise in the phase generator:

| Block, AVDD at tt | Before the mends | After | After, ph2 rising in under 1 ns | After, ph2b from an inverter as before |
|---|---|---|---|---|
| phase generator | 8.64 uW | 11.78 uW | 8.87 uW | 9.72 uW |
| comparator | 19.24 uW | 19.25 uW | 19.24 uW | 19.25 uW |
| sampler | 3.72 uW | 3.70 uW | 3.70 uW | 3.70 uW |
| selector | 0 | 0 | 0 | 0 |
| bias, 2 uA, and the rest | 7.43 uW | 7.42 uW | | |

The 100 fF hold capacitors on the preamp outputs cost nothing measurable. The cost is the 10 ns rise of ph2 through 300 kohm into the gates that it drives: about 2.1 uW of crowbar current in the stacked ph2b NAND, which conducts through both halves while ph2 rises, and about 1 uW in the clkc settle inverter. Feeding the NAND from a sharpened ph2 recovered 1.56 uW and even lowered z's undershoot, but the sharpener cost about 10 % of every window's simulation time (doc/failures.md), so the power was not recovered: 60 uW leaves room for it, and CI time does not.

### Node excursions

The excursion bench (benches/excursion.sp) runs the phase generator, the sampler and the comparator on a 10 pF panel over a reset cycle and the ten shares after it, at codes 0, 2 and 7. The reset grounds x, so the first shares follow zero decisions and y falls furthest from AVDD while S4 holds z. The deck reads the lowest z and the highest level of each preamp output above AVDD, which must stay at -300 mV or above and 300 mV or below at every corner (rows z_undershoot and preamp_kick_inp and _inm, and their extracted twins in the core configuration). A run takes about half a minute of one core. It also prints the least level of the phase generator's three stack nodes, which hold no row (doc/failures.md lists them).

### Comparator offset

The offset bench (benches/offset.sp) runs the comparator with its down-shifter and finds each sample's trip point by a successive-approximation search in the deck's control block. Each step sets a DC input about AVDD/2, through 100 kohm onto 20 pF, runs 3.35 us from the operating point and reads the decision 300 ns after the rising edges of cycles 1, 2 and 3. The step size halves from 32 mV down to 62.5 uV, so eleven steps reach 64 mV either side of AVDD/2 and close on a 62.5 uV bracket. A step reads high or low where its cycles 2 and 3 agree (cycle 1 may differ, below) and alternating where all three alternate. benches/offset.py takes the offset as the middle of the inputs at which the decision alternated, or, where none did, as the middle of the last bracket. It fails when the search does not close on a 62.5 uV bracket of the inputs tried (the inputs read back lie a few microvolts off them, and more than 0.1 mV off fails), when a step's cycles 2 and 3 disagree without the three alternating, when a low decision lies above a high one or beside the alternating inputs, when the alternation spans more than 0.5 mV, when the trip lies outside the range, or when a line is missing or garbled. tests/test_offset.py holds it to trips of 0.23, 0.41, 0.77 and -0.15 mV within 35 uV, which a 1 mV bracket would all read as 0.5 mV.

Two effects of the comparator shape the search:

- The trip moves by about 0.06 to 0.3 mV with the last decision, so an input inside that band is decided high and low in turn. Three cycles are read so that this alternation can be told from a decision that is still changing, and the steps that alternate bound the trip.
- Cycle 0 of a step is not read, because the operating point leaves the SR latch high, low or at its metastable midpoint (22 of 210 steps at fast).
- Cycle 1 follows that cycle 0, so within the trip's band it can differ from the two cycles after it: sample 14 at slow read high, low, low at 62.5 uV below an input that alternated, and the first form of the script failed it (doc/failures.md). tests/test_offset.py holds the script to that recorded search (tests/cases/offset_first_cycle_slow.txt, -5.12 mV) and to one on the drawn comparator whose last bracket reads back 70 uV wide (tests/cases/offset_bracket_read_back.txt, 0.595 mV).

The comparison below was made with the earlier seven-step search (1 mV bracket), which the eleven-step search replaced. We compared that search with the earlier 90-cycle ramp (1 mV a cycle, the offset bench of commit c64a079) on the same 30 mismatch samples at each corner, with `signoff sim signoff/taycap.toml offset --corner CORNER -j 2`. The ramp ran at tt on 2026-12-24, and the other runs on 2026-12-25.

| Corner | Ramp sigma | Search sigma | Largest difference of a sample | Samples with an alternating step |
|---|---|---|---|---|
| tt | 4.40 mV | 4.41 mV | 0.504 mV | 8 |
| slow | 4.37 mV | 4.38 mV | 0.503 mV | 3 |
| fast | 4.64 mV | 4.58 mV | 0.503 mV | 6 |

The samples without an alternating step agreed within 0.004 mV. In the others the search takes the alternating input as the trip, while the ramp gives the middle of its own 1 mV step beside it, about 0.5 mV away. A sample at tt took 3.2 to 3.9 s of one core against 10.5 to 12.9 s for the ramp (two runs of each with `--samples 2 -j 1` on a shared machine), and the 30 samples took 55 s against 185 s on two cores, about 0.3 of the ramp's time.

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

- Sampler: the eight Cs units sit in the 3 x 3 centre of a 5 x 5 MIM array, with unit 1 in the middle, the group of four on the edge middles and the group of two on opposite corners, so every switched group is centred on the array. Unit 0 and a dummy tied to z take the two remaining corners, and a ring of 16 dummies with both plates on avss surrounds them. Each switched unit's select TG and park NMOS sit in the gap beside it, in a cluster drawn once and mirrored for the units that face left, so every top-plate route is the same few um. y runs alone in the middle of the two inner gaps, the code and select lines run on Metal3 under the unit plates, and z has the rightmost gap to itself. S1 to S5 and the code inverters sit in one row of NMOS and one of PMOS below the array. S1's source (yref), S2's source (zref) and S4's gate (ph2z) have tracks and pins of their own, since the mode switches outside the cell choose what they connect to; in self mode yref is AVDD, zref is d and ph2z is ph2.
- Comparator: the preamp pair and the StrongARM's input pair are each a cross-coupled quad of half devices with a dummy at each row end, and the PMOS loads and the latch are mirrored about the pair's axis. Each matched pair of nets (amp_inp and amp_inm, set_n and reset_n, mid_set and mid_reset, q and q_n) runs on mirrored tracks with the same neighbours, and the clock and latch_tail risers are mirrored pairs. The two 8 um hold MIMs on the preamp outputs sit mirrored about that axis over the bias and pair rows, with one avss bottom-plate sheet.

| Cell | DRC | LVS | Area | Wiring | Run |
|---|---|---|---|---|---|
| sampler | no violation | match, 53 devices, 14 ports | 11,183 um2 | 386.6 fF | CI |
| comparator | no violation | match, 32 devices, 7 ports (the 8 dummies dropped) | 1,046 um2 | 70.9 fF | CI |

Wiring is the sum of the capacitors in the cell's extracted netlist (CI). The sampler bench on the extracted sampler at tt, all eight codes, gave these Cs errors and Cpy in CI. Every code meets the 1 % of its row and Cpy at code 2 its 45 fF budget (33.3 fF on the schematic). The redraw with the yref, zref and ph2z tracks moved them from +0.18 to +0.59 % and 27.5 to 60.1 fF (CI of 41ae059). Before the redraw, with the select switches in one row below the array, the same bench read +1.05 and +1.01 % at codes 4 and 5 and 79.0 fF at code 2 (CI of 6c459c3), and the cell was 10,218 um2 (doc/failures.md).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Cs error | +0.02 % | +0.32 % | +0.40 % | +0.40 % | +0.49 % | +0.52 % | +0.54 % | +0.57 % |
| Cpy | 28.9 fF | 34.7 fF | 40.4 fF | 46.1 fF | 50.1 fF | 53.5 fF | 58.7 fF | 61.1 fF |

The layout labels the inner nets that the benches probe (y, z, the unit top plates, and amp_inp and amp_inm in the comparator) with text, so that the flat extracted netlist keeps their names.

The two layout rule checks gave LU.b worst distances of 4.8 um (sampler) and 15.8 um (comparator), with no wide-line case in either cell (CI).

The core configuration, signoff/core.toml, holds the locked core limits (signoff/core.limits.toml), the project's rows on the extracted sampler, the short model check and the two layout faults. `make test` builds the GDS and the LVS sources from the sources, runs the two layout rule checks on both built cells, and then runs the core configuration beside the schematic one, each on its share of the cores (one after the other on fewer than three cores, Run time). `make core` runs the rule checks and the core configuration alone.

### Crossings

The specification's ranges are also crossed where the three corners do not reach (slow and cold with typical or bcs passives, fast and hot at low supply or with wcs passives, sf hot and fs cold at 3.0 V). `make crossings` runs the sampler, excursion, offset and pair benches once at each crossing through crossings/crossings.toml, three ngspice runs at a time, and writes doc/crossings.md from the report, with the run that made it. It takes about two hours of one core (45 minutes on three) and is not part of CI.

### Planted faults

A planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Row it must fail |
|---|---|---|
| code_bus_reversed | the code bus reversed where the sampler instantiates the Cs bank; codes 0, 2 and 7 read the same, code 1 gives 1.25 pF | `sampler_cs_code1`, typical corner |
| select_switch_oversized | the seven unit select switches instantiated as the precharge switch (tgate_precharge) in place of tgate_select; Cpy, one of the model's parameters, rises to 91.0 fF at code 2 (`signoff sim` sampler at tt, code 2, on a patched copy, 2026-12-25) | `sampler_cpy`, typical corner |
| window_off_by_one | the counter's self-mode window constant 31 in place of 32, so the count leaves out cycle 32 | `logic_bench` |
| s1_on_avdd (mutual configuration) | the sampler's S1 wired to AVDD in place of the mode switch, so in mutual mode y is precharged to AVDD in every ph1 and the reference packet leaks (design review MM1); y then ends each ph1 1725 mV from the held level (`signoff sim signoff/mutual.toml mutual --at scan=2` on a patched copy, 2026-12-25, against 0.47 mV unpatched) | `mutual_hold_quick`, typical corner |
| output_via_missing (core configuration) | the comparator's output riser drawn without its lower Via2, so the output NMOS drain is left off d; the patch is to layout/comparator_cell.py, and the fault's build remakes the GDS | `lvs` of the comparator |
| y_join_metal1 (core configuration) | the join between the sampler's two y trunks drawn on Metal1 along the whole array beside the avss rail, with the same connectivity, so DRC and LVS pass; the model's own fit of Cpy at code 2 rises from 40.6 to 59.1 fF and its 20 pF count from 7 to 8 (`signoff sim signoff/core.toml model_check --corner tt` on a patched copy, 2026-12-25) | `model_fit_cpy`, typical corner |

The code-bus fault replaces an earlier one (unit 2 decoded from code0), which the binary bank removed with its decoder; the CI run of 59de4a3 caught that one in 591 s. On a patched copy the layout fault gave an LVS mismatch at d (21 nets in the layout against 20, one NMOS drain unmatched; `signoff run signoff/core.toml --only lvs`, 2026-12-25). The Cpy fault changes the schematic sampler, which the model bench never runs, so the drawn sampler carries a fault of its own: the Metal1 y join moves the Cpy that the model fits where the model runs. On the same patched copy the sampler bench read 57.4 fF at code 2.

### Model and logic

The real-number model (model/channel_model.sv) computes Vx(n) from Gp1 to Gp3 with each code's Cs, Cpy and Cpx, the comparator's offset and AVDD, all given as plusargs. model/readout_model.sv feeds its decisions through the down-shifters' delay into rtl/window_counter.sv, and model/model_table.sv prints the count for every code and every Cp from 10 to 50 pF. tests/test_model.py holds it to the architecture's reference counts (12, 10, 7, 7, 3, 0 at 10, 15, 20, 21, 30 and 50 pF).

The model bench (benches/model.py, a command bench of the core configuration) runs at one corner:

- a share run of the whole front end for each code, with known reference panels of 3 and 1.5 times the nominal Cs on e0 and e1, from which Cs, Cpy and Cpx are fitted;
- the offset deck on the extracted comparator with no mismatch;
- three selector scans of the channel at code 2 over 10 to 50 pF in 5 pF steps, each count checked against the down-shifted decisions of its own window;
- the model three times (ideal, with the extracted parasitics, and with each code's Cs error and the offset), written to count_tables.csv.

It prints `max_count_error` and `least_separation` with the fitted parameters. It runs MODEL_JOBS of its decks at a time, one unless set, and `make signoff` sets it from the core configuration's share of the cores (Run time). Every share and every scan window also prints the code that the sampler saw, decoded from the code pins against AVDD/2, and the bench fails when that is not the code it set.

A share run starts from x = 0 at the window reset and reads eight shares on e0. A second reset then moves sel to e1, 10 ns after rst rises as in a window, and seven shares are read there. The deck sets the reset period to 10 us through `reset_period`, which bench_sources.inc keeps at 33 us for every other deck. A code thus costs 21.35 us with the three settling cycles, where the earlier runs at 4 and 8 times Cs took two runs of 18.5 us. With those references the first one-decision only came near the fifth and seventh share, so short runs left the fit with one decision value. The references and share counts were chosen from the z-domain recursion. For Cs within ±10 %, Cpy from 20 to 120 fF and Cpx from 40 to 120 fF, every reference sees at least three decisions of each value. tests/test_model_bench.py holds the bench to that, and recovers Cs within 0.3 %, Cpy within 1.5 fF and Cpx within 2 fF from ideal share lines at codes 0, 2 and 7. In the runs below every reference gave exactly three one-decisions.

We ran the bench by hand on 2026-12-25, on an earlier state of the bench in commit 0846513 (that state was not kept as a commit), one corner at a time, with `signoff sim signoff/core.toml model --corner CORNER -j 1` (three ngspice runs at a time, other jobs sharing the machine). A window-run is the time of one 33-cycle window of the scans at that corner, and the ngspice time is the sum over the run folders from each deck's and log's file times.

| Corner | Transistor counts, 10 to 50 pF | max_count_error | least_separation | Cs / Cpy / Cpx at code 2 | Bench wall time | ngspice time | Window-runs |
|---|---|---|---|---|---|---|---|
| tt | 13 11 8 6 4 1 0 0 0 | 0 | 1 | 0.7540 pF / 81.6 fF / 65.1 fF | 8.4 min | 24.5 core-min | 13.5 (109 s a window) |
| slow | 13 11 9 7 5 3 1 0 0 | 0 | 2 | 0.8278 pF / 81.8 fF / 65.1 fF | 9.7 min | 27.9 core-min | 13.9 (120 s) |
| fast | 12 10 7 5 2 0 0 0 0 | 0 | 2 | 0.6797 pF / 81.2 fF / 64.0 fF | 8.9 min | 25.7 core-min | 14.1 (110 s) |

The model bench of the CI run of a06a7cc gave the same counts, max_count_error, least_separation and code-2 fits at every corner. The model's counts equal the transistor counts at every Cp and corner, with an offset of -2.5 mV. Of each total the scans took 9 window-runs, the share runs 4.5 to 5.0 and the offset deck 0.04. Over the eight codes the fitted Cs at tt lies 0.2 to 1.0 % above nominal (0.2506 pF at code 0, 2.0187 pF at code 7), Cpy rises from 36 fF at code 0 to 116 fF at code 6 (113 fF at code 7), and Cpx stays between 63.9 and 65.8 fF at every corner. The same runs with the offset ramp in place of the search (an earlier state of the same change, not kept as a commit) gave the same counts and fits in 27.0 to 28.0 core-minutes (13.3 to 14.2 window-runs). The earlier runs at 4 and 8 times Cs (2026-12-24) also gave the same counts, with 0.7546 pF and 80.9 fF at tt.

The runs above were made on the channel before the excursion mends. In the CI run of 6c459c3, after them, the model bench gave the same transistor counts at every Cp and corner but 15 pF at tt (10 against 11), with the model agreeing at each, max_count_error 0 and least_separation 1, 2 and 2, with code-2 fits of 0.7530 pF / 80.5 fF / 60.7 fF at tt, 0.8268 pF / 80.9 fF / 60.6 fF at slow and 0.6788 pF / 79.8 fF / 59.8 fF at fast, and an offset of -1.5 mV. Cpx fell by about 4 fF with the smaller S3 NMOS.

On the redrawn core (CI of 41ae059) the code-2 fits are 0.7520 pF / 40.6 fF / 62.3 fF at tt, 0.8257 pF / 41.0 fF / 62.1 fF at slow and 0.6779 pF / 39.9 fF / 61.5 fF at fast, with an offset of -0.50 mV. The transistor counts from 10 to 50 pF are 12 10 7 5 3 0 0 0 0 at tt, 12 10 8 6 4 2 0 0 0 at slow and 11 9 6 4 1 0 0 0 0 at fast. The model agrees at every Cp but 35 pF at tt, where it gives 1 against the transistors' 0, so max_count_error is 1, 0 and 0 against the limit of 1, and least_separation is 1, 1 and 2. The 35 pF count sits on the offset's reading: with the same fits and an offset of -0.3, -0.2 or 0 mV in place of -0.5 mV the model gives 0 there (model_table.vvp run by hand on the CI fits, 2026-12-25), and the twelve-step search put the drawn trip near -0.20 mV (doc/failures.md), while the bench's search reads it to the nearest 0.5 mV. Over the eight codes at tt the fitted Cpy rises from 29.0 fF at code 0 to 61.7 fF at code 7 and Cpx stays between 62.2 and 63.7 fF. `make model-runs` on the same sources gave the same figures at every corner, and doc/count_tables.md and the plots come from it.

With the mutual mode's receive channel and the sampler redrawn with its yref, zref and ph2z tracks (CI of eacd8c3), the code-2 fits are 0.7515 pF / 42.4 fF / 61.5 fF at tt, 0.8253 pF / 43.0 fF / 61.2 fF at slow and 0.6774 pF / 41.7 fF / 60.6 fF at fast, and the eleven-step search reads the drawn offset as -0.19, -0.25 and -0.19 mV (offset deck, clock from the clk pin through 1 kohm with 5 ns edges). The transistor counts from 10 to 50 pF are 12 10 7 5 3 1 0 0 0 at tt, 12 10 8 6 4 2 0 0 0 at slow and 11 9 6 4 1 0 0 0 0 at fast. The model agrees at every Cp and corner but 10 pF at fast, where it gives 12 against the transistors' 11, so max_count_error is 0, 0 and 1 against the limit of 1, and least_separation is 1, 1 and 2. doc/count_tables.md and the plots still come from the model-runs of 36ce8e8, before the mutual mode; `make model-runs` was not run again.

The core configuration also runs a short bench at tt alone, model_check (benches/model_check.py), so that a slip in the drawing can fail a figure of the model without the whole model bench. It runs the model's share run at code 2 on the drawn core, the offset deck on the drawn comparator and again on its schematic, and the model with the code-2 fit and the drawn offset (the other codes nominal, and not read). It prints the fitted Cs, Cpy and Cpx, both offsets and their difference, and the model's counts at 10, 20, 30 and 50 pF. Row model_fit_cpy holds the fitted Cpy to the 45 fF budget, and row comparator_offset_drawn holds the drawn offset within 1 mV of the schematic's. The offset deck's search reads the offset to 62.5 uV (Comparator offset, above). On the sources before the mutual mode, with the earlier seven-step search, it gave 0.7520 pF, 40.6 fF and 62.3 fF, offsets of -0.50 and +0.001 mV, and counts of 12, 7, 3 and 0, its three decks taking 123 s of one core (`signoff sim signoff/core.toml model_check --corner tt -j 1`, 2026-12-25). tests/test_model_check.py holds the script to a known fit, the sign of the offset difference and the failure of a missing or garbled run.

`make plots` turns the runs of `make model-runs` (build/signoff/model_*) into doc/count_vs_cp.png, doc/offset_histogram.png and doc/count_tables.md. It needs matplotlib (`python3 -m pip install matplotlib`), which neither the main job nor the tests use. doc/datasheet.md gathers the figures.

The logic command bench (benches/logic.sh) runs the self-checking bench benches/logic_bench.sv, which drives the model and the counter through windows at several Cp and codes with threshold changes and rst_n pulses and checks each count, touch and ready against its own tally of the model's decisions, and the Icarus reset test benches/logic_reset.sv, which counts unknown output bits after rst_n from unknown, random and reached states.

### Routed counter

`make flow` (or the flow bench) runs flow/run.sh: the kit's stock OpenROAD flow for ihp-sg13g2 from its own folder, with every result under build/flow, then the kit's minimal KLayout deck on the GDS. The flow repairs at the slow and fast corners at once. The figures are then taken from the routed database with its extracted SPEF, in OpenSTA with one corner loaded at a time and a 5 % derate on every delay. The constraints give the shifted clock its 1 us period (the counter acts on the falling edge), and d and rst up to 50 ns of skew either way against it, as each down-shifter takes up to 50 ns at slow. threshold and rst_n are static, and the outputs carry 50 fF. The violation count adds the router's markers, the antenna checker's nets, the KLayout markers and the slew, capacitance and fanout violators at both corners. The deck's global density and coverage rules are counted apart and left out, because they apply to the chip after fill: the bare 112 um block breaks all 15 of them. The whole run takes about 2 minutes on 2 cores (140 s on 2026-12-27 at a 295 s reference window, alone).

`make rtl` runs the same flow as far as the routed database (`flow/run.sh netlist`, about a minute on 2 cores) and copies OpenROAD's netlist of every placed cell to build/rtl/window_counter_routed.v, because the flow bench clears its results under build/flow. scripts/gates_to_spice.py turns it into the power bench's subcircuit (build/rtl/window_counter_gates.sp) with the kit's SPICE pin order. The routed block of the CI run of eacd8c3 has 280 cells against the 210 of synthesis (the flow's 1_2_yosys.v): 30 flip-flops, 9 sg13g2_buf_4 of the clock tree, 48 sg13g2_inv_1 (the clock inverter cloned for the flip-flops among them) and 36 sg13g2_buf_1, most of them on the 27 pins besides clk. Cells without devices are left out, which are the fill cells (1,812 in that run). Decap and antenna cells would be kept, as they have devices, but the flow places none: fill goes in without decaps (flow/config.mk), the kit's flow inserts no tap cells and the router left no antenna to repair. In the run of 2026-12-25 the netlist after clock-tree synthesis and the routed one held the same cells and nets, and two runs of the flow gave the same netlist.

## Run time

CI's budget is scaled by a reference window: the table deck cut to its 10 pF window at tt, run alone (`make reference`). On the reference machine that window costs 125 s, and CI may take 45 minutes of wall time and 300 core-minutes of simulation; on another machine both scale by its own window, and the summed time is also held to 110 core-minutes for each core at the machine's own speed. On 2026-12-27 at 17:31 UTC the window took 161 s alone (`make reference`, first thing on a machine of 8 AMD EPYC cores), so the budget is 58.0 minutes and 386.4 core-minutes. The same window took 295 s that morning on a machine of 8 Intel Xeon cores at 2.0 GHz, 294 s, 281 s and 278 s on 2026-12-26 and 2026-12-27, 174 s earlier on 2026-12-26 and 145 s on 2026-12-25: the machines here differ by up to about two times. .ci/run scales its printed table by 161 s unless REFERENCE_WINDOW_S is set.

Commits 1278e85, c1cf50f, cd9f90b and 5daf44a, named here and in doc/failures.md, were states whose CI ran past 120 minutes and never reached main; their changes are in commit b0d5a6f. The clean-clone CI of 3a76a11 took 177.9 minutes at a 295 s window (Intel Xeon cores), so the state of commits b0d5a6f to 011c969 did not reach main then.

The clean-clone CI of 3ee07e5 (8 cores, 2026-12-27, 17:33 to 18:56 UTC, empty HOME, the shared folder read-only, nothing else on the machine) gave this table, scaled by 161 s (`python3 scripts/run_times.py build/signoff --reference 161`, as .ci/run printed it). Core-minutes are each run's wall time, so with up to 13 ngspice runs on 8 cores they include the waits of the runs beyond the cores; the CPU time of the whole CI was 559 core-minutes (`/usr/bin/time`, user and system).

| Configuration | Bench | Runs | Windows | Core-minutes | Seconds a window | Per reference window |
|---|---|---|---|---|---|---|
| core | excursion | 9 | 0 | 7.1 |  |  |
| core | faults | 3 | 0 | 2.1 |  |  |
| core | model | 36 | 27 | 156.3 | 347 | 2.16 |
| core | model_check | 3 | 0 | 2.2 |  |  |
| core | offset | 90 | 0 | 23.6 |  |  |
| core | pair | 3 | 6 | 30.2 | 302 | 1.87 |
| core | sampler | 8 | 0 | 15.2 |  |  |
| mutual | faults | 1 | 0 | 6.6 |  |  |
| mutual | mutual | 4 | 5 | 152.6 | 1832 | 11.38 |
| mutual | rxhold_loop | 6 | 0 | 0.1 |  |  |
| mutual | txdrive | 4 | 0 | 0.9 |  |  |
| mutual | whole | 1 | 1 | 9.8 | 590 | 3.66 |
| taycap | excursion | 9 | 0 | 6.4 |  |  |
| taycap | faults | 2 | 0 | 3.6 |  |  |
| taycap | noise | 3 | 0 | 0.0 |  |  |
| taycap | offset | 90 | 0 | 15.5 |  |  |
| taycap | pair | 19 | 38 | 154.4 | 244 | 1.51 |
| taycap | power | 2 | 1 | 24.8 | 1486 | 9.23 |
| taycap | ripple | 12 | 28 | 99.4 | 213 | 1.32 |
| taycap | sampler | 14 | 0 | 28.6 |  |  |
| taycap | table | 3 | 12 | 44.1 | 221 | 1.37 |
| all | | 322 | 118 | 783.3 | | |

That CI took 4953 s (82.6 minutes) and 559 core-minutes of CPU time, within CI's 120-minute limit but against a budget of 58.0 minutes and 386.4 core-minutes, so CI stays on signoff/pending (ci_time). The schematic and core configurations ended SIGNOFF PASS (32 of 32 and 18 of 18 rows) and the mutual one SIGNOFF OPEN with only mutual_hold_50pf open (11.228 mV, pending); all six planted faults were caught. The figures that the reports and the mutual bench print were compared with the datasheet's where it gives them (the counts 12, 7, 3 and 0, the offset sigmas from 4.27 to 4.48 mV on the schematic and from 3.26 to 3.29 mV extracted, 44.62 uW, the flow's slacks, every figure of the mutual table, the hold buffer's phase margins and the row drivers' edges) and none moved; per-corner figures that the reports do not print were not compared. From the first run's start (17:35 UTC), the mutual bench's scan 0 and scan 1's 50 pF deck ended at 53.3 and 53.1 minutes (scan 1's 10 pF deck at 36.5), the model bench's corners ran from 18 minutes to 69 to 71 minutes (three scans of 12 to 13 minutes, then the share decks, one deck at a time), and the power bench's window started at 51.8 minutes, after the schematic configuration's other locked rows, its replay ending at 76.6 minutes (21.3 minutes); the core configuration's sampler, model_check, excursion and fault runs came last. The configurations' rows took 4596 s (schematic), 3197 s (mutual) and 4712 s (core), and their faults 113, 396 and 130 s. Earlier clean-clone CIs: 10675 s and 1212 core-minutes on 3a76a11 at a 295 s window (Intel Xeon), 10216 s and 1050 core-minutes on 1278e85 at 294 s, 5303 s and 589 core-minutes on f7c9d58 at 174 s. Scaled by the window (an estimate, not a run), it would reach the 120 minutes at about 230 s a window, and on 2 cores, where its 559 core-minutes would run one configuration after another, it cannot end within them at any window seen here.

The mutual bench's windows cost 11.4 reference windows each in that CI, against 1.3 to 1.5 for a window of the receive channel beside them: a mutual window is 64 cycles with a settle of 48 before the first, and the analog top's hold buffer and row drivers add to every Newton iteration. The bench now runs two of the eight row drivers (Mutual mode), which took about 15 % off scan 2 side by side with the whole top (665 s against 785 s, 2026-12-27). Earlier, in scratch copies of scan 2 on the whole top (three side by side beside the last runs of the CI of eacd8c3, 2026-12-26), the top took 440 s of analysis for 195,442 iterations, without the row drivers 289 s for 172,139, and without the hold buffer 352 s for 194,499.

Six attempts on the window's cost are recorded (doc/failures.md):

| Attempt | Outcome |
|---|---|
| 1. Cheaper benches without fewer rows: three rippled windows at 10 kHz and one at 100 kHz, the offset search in place of a ramp, both share references of a code in one run, the replay of the down-shifters and the counter alone | kept; the schematic configuration fell from 36 to 28 ripple window-runs and the model bench from 18 to 14 window-runs a corner |
| 2. The stall in the StrongARM's PMOS studied (tool notes, section ngspice): a runaway Newton retry across the phase generator's timer-driven edges that ends in a NaN of the kit's junction model | no circuit change cures it; trtol stays at 1 |
| 3. trtol 7 and xtrtol 7 after the excursion mends | the reference window ran in 142 s beside ten other runs, but the table deck stalled at every corner and the pair deck at tt and slow; not adopted |
| 4. The mutual mode's blocks kept out of the self-mode benches, and the phase generator's sharpener and late phases out of the receive channel | one table window at tt in 164 s against 200 s with all of the mode in the channel (scratch runs side by side, 2026-12-25); kept |
| 5. ngspice's settings on a slower machine: KLU, a ten times looser chgtol with and without a 2 ns step limit, and the trapezoidal rule at trtol 1 | KLU took twice as long; chgtol 1e-13 stalled in 2 to 5 of 8 of CI's runs; the trapezoidal rule ran a window in about a fifth less time with the same decisions but stalled in 5 of 148 runs of a clean-clone CI (2026-12-27); none adopted |
| 6. The step limit of 10 ns raised to 30 and 100 ns (the reference deck, 2026-12-27) | 30 ns took as long, with 3 % fewer accepted steps; 100 ns stalled at 31 us; not adopted |

### Run order and cores

`signoff run` starts the rows of the locked limits file first, in that file's order, then the configuration's own rows; a row's runs go in the order of its corners, a bench already run is not run again, and the planted faults come last (found with small configurations that log their starts, 2026-12-25). So neither the power bench nor the model corners can be started first, and the mutual mode's long runs, which are the project's own rows, would start only after every locked row. They run in a configuration of their own instead, beside the other two.

- From three cores up the three configurations run side by side: the core configuration on a third of the cores (rounded up), the mutual one on a third (rounded, at least one) and the schematic one on the rest of the cores and one more. The mutual bench's scan 1 is two ngspice runs that signoff counts as one. So on 8 cores up to 13 ngspice runs share the cores. The shares come from a schedule of the measured runs of the CI of 1278e85 (doc/failures.md, Window cost on a slower machine): the schematic configuration's power bench starts only after its other locked rows and the mutual rows are a few long runs, so both must start early, and a run that waits for a core in a queue delays CI more than one that shares a core.
- The model bench is one run to signoff but runs MODEL_JOBS of its own decks at a time. `make signoff` sets it to a third of the core configuration's share, at least one, and gives signoff that share divided by it.
- On one or two cores the configurations run one after the other on every core.

| Cores | Configurations | Schematic, -j | Core, -j | Mutual, -j | Model decks at a time | Most ngspice runs at once |
|---|---|---|---|---|---|---|
| 2 | one after the other | 2 | 2 | 2 | 1 | 3 (the mutual bench's scan 1 beside another run) |
| 8 | side by side | 6 | 3 | 3 | 1 | 13 |
| 16 | side by side | 11 | 3 | 5 | 2 | 23 |

Each bench's minutes, the time-out of one run, are its longest measured run times 2.4 for a machine that much slower, and times 13/9 where that run shared 8 cores with nine runs and may now share them with 13, with the basis beside each value in the configurations.
