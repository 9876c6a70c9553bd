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

Every figure below comes from the schematic (transistors, with the kit's junction areas and estimated wire loads), at the typical corner unless stated. The run that made each one is named beside it; `signoff sim` runs are `signoff sim signoff/taycap.toml BENCH --corner CORNER`.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Count of 10, 20, 30, 50 pF (Cs 0.75 pF) | 11–13, 6–8, 2–4, 0–1 | 12, 7, 3, 0 | `signoff sim` table, tt |
| Largest count rise with Cp | 0 | 0 | `signoff sim` table, tt |
| Touch flag errors (threshold 10) | 0 | 0 | `signoff sim` table, tt |
| Least distance of Vx from vth at a decision | (recorded) | 0.068 mV | `signoff sim` table, tt |
| Comparator offset sigma, 30 samples | ≤ 10 mV | 3.77 mV (tt), 3.70 mV (slow) | `signoff sim` offset, tt and slow |
| Cs error at codes 0, 2, 7 | ±1 % | −0.39 %, −0.19 %, +0.01 % | `signoff sim` sampler, tt |
| Cpy at code 2 | ≤ 45 fF | 33.6 fF | `signoff sim` sampler, tt |
| y above AVDD, lowest top plate | ≤ 300 mV, ≥ −300 mV | 140 mV, −131 mV (at tt) | `signoff sim` sampler, tt |
| Residual at the end of a phase | ≤ 0.1 % | 0.00003 % (at tt) | `signoff sim` sampler, tt |

The rows at the other corners, under mismatch and under supply ripple are judged by `signoff run` in CI, and what is not met yet is listed in signoff/pending.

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
| scripts/ | the counter's synthesis and its SPICE netlister |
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

### Planted faults

A planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Row it must fail |
|---|---|---|
| unit2_decoded_from_code0 | unit 2 of the Cs bank decoded from code0 in place of code1, so Cs at code 2 is 0.5 pF | `sampler_cs_code2`, typical corner |

The second circuit fault (one that moves a figure of the model), the layout fault and the logic fault are not built yet and stand in signoff/pending.

### Run time

Measured on this machine, one ngspice thread a run:

| Bench | Simulated | Seconds | Seconds a window | Run |
|---|---|---|---|---|
| table | 4 windows, 136 us | 1157 | 289 | `signoff sim` table, tt |
| sampler | 6 runs of 18.5 us | 626 | 104 a run | `signoff sim` sampler, tt |
| offset | 90 us of the comparator alone | about 20 a sample | | `signoff sim` offset, tt |

A window of the whole channel costs about 290 s of a core, five times the 60 s that the plan allowed. Backward Euler at the bound that stays clear of the stalls takes about 1,900 accepted time points a cycle, and each point costs about 1 ms for some 230 PSP devices. What would bring it down: a kit PSP build without the stalls, so that Gear order 2 could be used (about three times faster in the runs that finished), and fewer static devices in the simulation (the Cs decoder and the selector decoder are a third of the devices, though they never switch within a run).
