# taycap datasheet

taycap is one capacitance-to-digital readout channel for a projected-capacitance touch panel on IHP SG13G2. A first-order passive sigma-delta modulator uses the panel electrode (Cp, 10 to 50 pF) as its summing capacitor, so the channel has no integrating amplifier. Each 1 MHz cycle a sampling capacitor Cs is charged to AVDD or left empty, as the last decision sets, and then shares its charge with the panel. A clocked comparator decides the panel voltage against AVDD/2, and a 1.2 V counter counts the one-decisions over a 33-cycle window. The count falls as Cp grows, and a touch flag compares it with a threshold pin.

The z-domain transfer with parasitics follows the Bo Liu thesis ("On-Chip Touch Sensor Readout Circuit Using Passive Sigma-Delta Modulator Capacitance-to-Digital Converter", Chapter IV, section 4.1):

    Vx(n) = Gp1 AVDD - Gp2 d(n) AVDD + Gp3 Vx(n-1),   d(n) = [Vx(n-1) > AVDD/2 + Vos]
    Gp1 = (Cs + Cpy)/Ct,  Gp2 = Cs/Ct,  Gp3 = (Cp + Cpx)/Ct,  Ct = Cs + Cpy + Cp + Cpx

The count is the number of one-decisions in cycles 1 to 32 of the window, which starts from Vx(0) = 0 after the reset cycle.

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd, dvss | supply | 1.08 to 1.32 V | logic supply and ground |
| clk | in | AVDD | 1 MHz, 50 % duty |
| rst | in | AVDD | self mode: high for cycle 0 of each window; mutual mode: high for cycle 0 of an RX column |
| vth | in | analog | threshold, AVDD/2 from an external divider |
| ibias | in | analog | 2 uA sunk into the channel |
| code[2:0] | in | AVDD | Cs = 0.25 pF x (1 + code) |
| sel[1:0] | in | AVDD | electrode e0 to e3 (RX column in mutual mode), changed only within 20 ns after rst rises |
| mode | in | AVDD | static: 0 self mode, 1 mutual mode |
| row[2:0] | in | AVDD | TX row in mutual mode, changed only while no row is high |
| e0..e3 | inout | analog | panel electrodes or RX columns |
| tx0..tx7 | out | AVDD | TX rows, held at 0 in self mode and when not selected |
| threshold[8:0] | in | DVDD | touch asserted when count >= threshold |
| mutual, length[1:0] | in | DVDD | static: the counter's mode and the mutual window M = 32, 64, 128 or 256 |
| rst_n | in | DVDD | asynchronous reset of the logic |
| count[8:0] | out | DVDD | one-decisions of the last whole window, saturating; bits 8 to 6 are 0 in self mode |
| touch, ready | out | DVDD | touch flag; ready is high once a whole window has been counted |

## Operating conditions

| Quantity | Range |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Panel Cp | 10 to 50 pF |
| Clock | 1 MHz, 33 cycles a window |
| Corners | tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, wcs passives), fast (ff, 3.6 V, 1.32 V, 85 C, bcs passives) |

## Results

Three kinds of figure appear side by side. **Schematic** figures come from the hand-written netlists with the kit's junction areas and estimated wire loads, **extracted** figures from the channel with the drawn sampler and comparator extracted by Magic, and **model** figures from the real-number model (model/channel_model.sv) with the parameters that the extracted block runs give at the same corner. Each figure names its run:

- CI: `.ci/run` on a clean clone of commit eacd8c3, 2026-12-26, all three configurations (schematic SIGNOFF PASS; core SIGNOFF PASS on the drawn sampler and comparator; mutual SIGNOFF OPEN with its 50 pF hold error on signoff/pending).
- hand-sch: `signoff sim signoff/taycap.toml BENCH` at the circuit before the excursion mends, 2026-12-24, Gear order 2.
- model-run: `make model-runs` (`signoff sim signoff/core.toml model --corner C` at tt, slow and fast, two decks at a time each) on the sources of commit 36ce8e8 with the redrawn sampler and comparator, 2026-12-25. The count tables and plots below and the Gp table come from these runs.

| Figure | Limit | tt | slow | fast | Kind, run |
|---|---|---|---|---|---|
| Count at 10 / 20 / 30 / 50 pF, code 2 | within 1 of 12 / 7 / 3 / 0 at tt | 12 / 7 / 3 / 0 | 12 / 8 / 4 / 0 | 11 / 6 / 1 / 0 | schematic, CI |
| Count at 10 / 20 / 30 / 50 pF, code 2 | | 12 / 7 / 3 / 0 | 12 / 8 / 4 / 0 | 11 / 6 / 1 / 0 | extracted, CI (model bench scans) |
| The same, model | | 12 / 7 / 3 / 0 | 12 / 8 / 4 / 0 | 12 / 6 / 1 / 0 | model, CI |
| Model against transistors, 10 to 50 pF by 5 pF | at most 1 count | 0 | 0 | 1 (10 pF) | model and extracted, CI |
| Separation of 15 and 21 pF | at least 2 | 2 | 2 | 3 | schematic, CI |
| Separation of 15 and 21 pF | at least 2 | 3 | 2 | 3 | extracted, CI |
| Separation of 15 and 21 pF, 16 mismatch samples | at least 2 | 2 in every sample | | | schematic, CI |
| Least count difference of the best code, 5 pF steps 15 to 50 pF (stretch) | at least 1 | 1 | 1 | 2 | model, CI |
| 20 pF count shift, 50 mV ripple at 10 and 100 kHz | at most 1 | 0 at the phase run (the sine starting with the window); the shift depends on the phase | 0 at the phase run | | schematic, CI |
| Comparator offset sigma, 30 samples | at most 10 mV | 4.38 mV | 4.48 mV | 4.27 mV | schematic, CI |
| Comparator offset sigma, 30 samples | at most 10 mV | 3.26 mV | 3.27 mV | 3.29 mV | extracted, CI |
| Comparator offset, no mismatch (offset deck, clock from the clk pin through 1 kohm with 5 ns edges) | | -0.19 mV | -0.25 mV | -0.19 mV | extracted, CI (model bench, 62.5 uV search) |
| Comparator offset, no mismatch, drawn less schematic (offset deck, clock from the clk pin through 1 kohm with 5 ns edges) | within 1 mV at tt | -0.161 mV (-0.190 and -0.029) | | | extracted and schematic, CI (model_check) |
| Lowest z, reset cycle and the shares after it, codes 0, 2, 7 | at least -300 mV | -91 mV | -72 mV | -110 mV | schematic, CI |
| Lowest z, as above | at least -300 mV | -100 mV | -98 mV | -106 mV | extracted, CI |
| Highest preamp output above AVDD, codes 0, 2, 7 | at most 300 mV | -298 mV | -507 mV | -81 mV | schematic, CI |
| Highest preamp output above AVDD, as above | at most 300 mV | -329 mV | -527 mV | -127 mV | extracted, CI |
| Cs at code 2 | 0.75 pF within 1 % at tt | 0.7482 pF (-0.24 %) | | | schematic, CI |
| Cs at code 2 | | 0.7515 pF | 0.8253 pF | 0.6774 pF | extracted, CI (model bench fit) |
| Cs error at codes 0 to 7 | within 1 % at tt | +0.02, +0.32, +0.40, +0.40, +0.49, +0.52, +0.54, +0.57 % | | | extracted, CI (sampler bench) |
| Cpy at code 2 | at most 45 fF at tt | 33.3 fF | | | schematic, CI |
| Cpy at code 2 | at most 45 fF at tt | 40.4 fF | 43.0 fF | 41.7 fF | extracted, CI (sampler bench at tt, model bench fit at slow and fast) |
| Cpy at code 2, the model's own fit | at most 45 fF at tt | 42.4 fF | | | extracted, CI (model_check) |
| Cpx at code 2, all of x but the panel | 200 fF budget | 61.5 fF | 61.2 fF | 60.6 fF | extracted, CI (model bench fit) |
| Power, 20 pF, code 2 | at most 60 uW at tt | 44.62 uW | | | schematic, CI (two-run power bench, routed counter) |

The core configuration (signoff/core.toml) runs in CI, so every extracted row above is judged on each landing. Placing each unit's switches beside it brought Cpy from 79.0 to 39.0 fF (CI of 6c459c3 against that of 41ae059); the yref, zref and ph2z tracks of the mutual mode then moved it to 40.4 fF and the Cs errors to +0.02 to +0.57 % (CI). The model's count differs from the transistors' only at 10 pF and fast, by one (README, Model and logic).

The extracted comparator's offset sigma (3.26 / 3.27 / 3.29 mV) lies below the schematic's (4.38 / 4.48 / 4.27 mV) by 1.12, 1.21 and 0.98 mV (CI). A sigma from 30 samples has a standard error of about sigma/sqrt(58), so the difference of two such sigmas has one of about 0.72 mV, and the differences are 1.4 to 1.7 of those, within the spread of two 30-sample estimates. The three corners draw the same mismatch samples, so they are not three independent checks. By the kit's mismatch formula a two-finger device and its two drawn halves give the same sigma, so no cause in the layout is shown.

The count tables for every code and Cp, at every corner, are in doc/count_tables.md (generated by scripts/count_tables.py from model-run). Each corner has three tables: ideal (nominal Cs, no parasitics, no offset), with the extracted parasitics, and with each code's Cs error and the offset.

![Count against Cp](count_vs_cp.png)

The plot shows the model's count for codes 0, 2, 4 and 7 and the transistor count at code 2, from model-run (scripts/plots.py).

## Power

The power bench measures one 20 pF window at code 2 in two runs. The receive channel's window with the counter in Icarus gives the AVDD power, 43.02 uW with the 2 uA bias. Its d, clk and rst at the down-shifters' inputs are then replayed through 1 kohm into the three down-shifters and the routed 280-cell counter, clock tree included, which gives all the DVDD power, 1.603 uW. The total is 44.62 uW at tt against the 60 uW limit (CI). At slow the same bench gives 36.70 and 1.251 uW (README, Power). The mutual mode's blocks are off in self mode and outside the receive channel, so they are not in these figures; its power is in the mutual section below.

The self-mode power has grown in three steps, each from the same bench at tt:

| State | AVDD with bias | DVDD | Total | Run |
|---|---|---|---|---|
| Before the excursion mends, 141-cell counter | 39.02 uW | 1.067 uW | 40.09 uW | `signoff sim signoff/taycap.toml power --corner tt`, 2026-12-25 |
| After the excursion mends | 42.15 uW | 1.071 uW | 43.22 uW | CI of 41ae059 |
| With the mutual mode's switches in the receive channel and the 280-cell counter | 43.02 uW | 1.603 uW | 44.62 uW | CI |

Per block, from one window of the power deck with each block on its own metered supply (scratch copies of the sources before and after the mends, `signoff sim` at tt, 2026-12-25, before the mutual mode):

| Block, AVDD at tt | Before the mends | After the mends |
|---|---|---|
| Phase generator | 8.64 uW | 11.78 uW |
| of which the ph2b NAND's crowbar current while ph2 rises in 10 ns through 300 kohm, and the clkc settle inverter's | | about 2.1 and 1 uW |
| Comparator, tail and preamp included | 19.24 uW | 19.25 uW |
| Sampler (Cs and Cpy recharge, switch gates) | 3.72 uW | 3.70 uW |
| Selector | 0 | 0 |
| Bias input (2 uA) and the rest | 7.43 uW | 7.42 uW |

The excursion mends' 3.1 uW are the phase generator's: a run with ph2 rising in under 1 ns gave 8.87 uW, and one with ph2b from an inverter as before 9.72 uW. The 100 fF hold capacitors cost nothing measurable. A sharpener in front of the NAND recovered 1.56 uW but cost about 10 % of every window's simulation time, so it was not kept (doc/failures.md). The mutual mode's changes to the receive channel (the join gate on ph2b, the mode multiplexers of yref and zref, the ph2z multiplexer and the phase generator's switched sink) added 0.87 uW of AVDD in self mode, and the 9-bit counter 0.53 uW of DVDD; the 0.87 uW was not metered block by block.

## Comparator

The offset is untrimmed. The schematic's sigma over 30 mismatch samples is 4.38, 4.48 and 4.27 mV at tt, slow and fast (CI), against 10 mV, and the extracted comparator's is 3.26, 3.27 and 3.29 mV (CI). The search closes on a 62.5 uV bracket. Without mismatch (offset deck, clock from the clk pin through 1 kohm with 5 ns edges) the schematic reads -0.029 mV at tt and the extracted comparator -0.19, -0.25 and -0.19 mV at tt, slow and fast (CI). Row comparator_offset_drawn holds the drawn offset within 1 mV of the schematic's at tt, both run in the same bench (model_check). The drawn comparator's trip moves with its clock edge. Clocked by the phase generator's clkc, as in the channel, it lies more than 1 mV below the schematic's at tt and fails the 1 mV bar of comparator_offset_drawn, which the offset deck's clock meets. Before the redraw, which gave every matched net the same neighbours and both quads their dummies, the drawn comparator tripped 1.5 mV below vth in the offset deck.

Each preamp output carries a 100 fF MIM to avss, which takes the charge that the StrongARM's reset kicks back through its input devices. Without them the outputs rose up to 1.16 V above AVDD at fast, and with them they stay below AVDD at every corner and code (excursion bench, CI).

![Offset histogram](offset_histogram.png)

The input-referred noise is an estimate from .noise, because ngspice has no periodic noise analysis. The noise bench (benches/noise.sp) holds the latch in reset and refers the preamplifier's output noise to its input by its gain of 7.06. It gives 98, 85 and 111 uV rms at tt, slow and fast (stretch row comparator_noise_estimate, CI), where the preamp outputs carried no hold capacitors before the excursion mends and the same bench gave 239, 213 and 260 uV rms (CI of a06a7cc), because the 100 fF MIMs narrow the preamp's noise bandwidth. The latch's own noise and the sampling are not in this figure. A decision therefore flips at random only when Vx lies within about 1 mV (four sigma) of the trip point. The least margin of Vx from vth in the table bench was 0.204 mV at tt (CI), so a count may differ by one from window to window at a Cp that sits on a count step.

## Area

| Block | Area | Run |
|---|---|---|
| Sampler (Cs bank, switches, reset) | 11,183 um2 | drawn, CI |
| Comparator | 1,046 um2 | drawn, CI |
| Window counter | 12,541 um2 die, 1,778 um2 of cells | the flow run by hand (`make flow`, 2026-12-24) |

The selector, phase generator and down-shifters are not drawn.

## Crossings

Each block's shortest bench ran once at six crossings of the ranges (slow and cold with typical and bcs passives, fast and hot at 3.0 V, fast with wcs passives, sf hot and fs cold at 3.0 V). Every sampler, offset and pair bar was met, and the separation sat at its limit of 2 at four crossings. doc/crossings.md has the figures and the run.

## Moving to SG13G2

We moved the channel from 3.3 V, 0.35 um to SG13G2's thick-oxide devices on AVDD and its 1.2 V core for the counter. The three coefficients move as follows, at 20 pF and code 2.

| Case | Cs | Cpy | Cpx | Gp1 | Gp2 | Gp3 |
|---|---|---|---|---|---|---|
| 0.35 um estimate (thesis, section 4.1) | 0.75 pF | 50 fF | 200 fF | 0.03810 | 0.03571 | 0.96190 |
| SG13G2 extracted, tt | 0.7520 pF | 40.6 fF | 62.3 fF | 0.03800 | 0.03606 | 0.96200 |
| SG13G2 extracted, slow | 0.8257 pF | 41.0 fF | 62.1 fF | 0.04141 | 0.03945 | 0.95859 |
| SG13G2 extracted, fast | 0.6779 pF | 39.9 fF | 61.5 fF | 0.03454 | 0.03262 | 0.96546 |

The SG13G2 rows are the model bench's fits at code 2 in model-run, with Gp1 to Gp3 worked out at 20 pF.

- **MIM density.** The MIM gives 1.5 fF/um2 plus 0.04 fF/um of edge, so a 250 fF unit is 12.86 um square (the 0.35 um design used 125 fF units). The MIM corner moves every unit together by about 10 % (+10.1 % at slow, -9.6 % at fast, extracted, model-run), so Gp1 and Gp2 move by about 9 % each way from tt, while Gp3 moves by 0.7 % between the corners. This sets the corner spread of the count table (12/8/4 at slow against 11/6/1 at fast for 10/20/30 pF, transistors, model-run). Matching is left to the common-centroid array.
- **Thick-oxide thresholds.** sg13_hv devices pass mid-rail poorly at slow and cold, so every switch is a transmission gate sized for its time constant at slow: the selector's TG stays under 2.5 kohm at 2 V, S5 is 0.25 kohm, and S1's PMOS is 0.73 kohm near the supply. The wider switches add diffusion to x and y. On x the selector, S3, S5 and the preamp gate add up to 62.3 fF, under a third of the 0.35 um estimate, and since Cpy is smaller too, Gp3 stays within 0.0001 of that estimate. The down-shifter runs a thick-oxide inverter from DVDD, whose PMOS turns on only once the input falls below DVDD less its threshold, so its input trips near 0.5 V.
- **Charge injection.** The Cpy and Cpx above are fitted from charge shares, so they include the charge that the switches inject at each edge as far as it moves with AVDD - Vx. We did not separate injection from static capacitance. The extracted Cpy (40.6 fF at tt) is 8.7 fF above the schematic's 31.9 fF, mostly the y trunks, and it sets Gp1 - Gp2 to 0.0019 against 0.0024 in the 0.35 um estimate. Cpy counts about twice as hard as Cs, because y is charged to AVDD in every cycle, so the extracted counts at tt sit one above the ideal ones at 10, 15, 25 and 30 pF (model-run). Before the redraw the drawn sampler's 80.5 fF put them one or two above from 10 to 35 pF.

## Devices

| Device | Choice | Reason |
|---|---|---|
| Cs units | cap_cmim, 12.86 um square, 250 fF | densest capacitor; unit 0 always in, binary groups of 1, 2 and 4 switched by code0 to code2 |
| Select switches | TG, 0.5 um NMOS and PMOS | one 250 fF unit each; near minimum to keep Cpy low |
| Park NMOS | 2 um, two fingers | holds an unselected top plate against the z edges |
| S1 | TG, 8 um PMOS | 0.73 kohm at slow near the supply; stronger than the bottom-plate path so y is never kicked above AVDD |
| S2 | TG, 1.5 um PMOS, 0.5 um NMOS | 3.7 kohm at slow; the bottom-plate edge stays slow |
| S3 | TG, 0.5 um NMOS and 2 um PMOS (two fingers) | the small NMOS limits the current that S4 must sink while y falls; the PMOS closes once S4 holds z and settles y at slow |
| S4 | NMOS, 8 um, four fingers | 16 times the S3 NMOS, so z stays within 0.3 V of ground when y falls from AVDD |
| ph2 pull-up | 300 kohm rhigh in the ph2 driver | ph2 rises in about 10 ns, so z falls slowly after a one-decision and the parked top plates stay near ground |
| S5 | NMOS, 5 um, two fingers | 0.25 kohm at slow; discharges a 50 pF panel from 2 V in cycle 0 |
| Selector | TG, 2.5 um NMOS and 4 um PMOS, two fingers | under 2.5 kohm at 2 V, with S5 under 2 kohm at slow |
| Input pair | sg13_hv NMOS 8/1 um, two fingers | 8 um2 for 3.5 mV of pair offset |
| Loads | PMOS diodes 1/4 um | low gm for a gain near 7; 4 um2 for 0.5 mV |
| Hold capacitors | cap_cmim 8 um square, about 100 fF, on each preamp output | take the charge that the StrongARM's reset kicks back, so the outputs stay below AVDD |
| Tail | two 2/2 um NMOS copies of the bias diode | 4 uA from the 2 uA input, a clean 1:2 ratio |
| StrongARM inputs | NMOS 4/0.5 um | holds the latch offset near 10 mV before the preamp gain |
| Down-shifter | HV inverter on DVDD, then an LV inverter | the input swings to AVDD; under 50 ns at 1.08 V, ss, -40 C |
| Counter | kit standard cells from the flow's synthesis | 9-bit count in both modes, routed by the stock OpenROAD flow |

## Mutual-capacitance mode

In mutual mode the channel measures the mutual capacitance Cm between the selected TX row and RX column of a matrix panel. RX and the sampler's top plate y join x only in ph2. In ph1 the hold buffer holds them at the value that x had at the end of ph2, while z rises to AVDD and the TX row, raised in the last ph2 after a zero decision, falls back to 0. In ph2 z falls to 0 and takes Cs AVDD out of x, and the row rises after a zero decision and puts Cm AVDD in. Every node returns to V(x) before it joins x, so nothing leaks:

    Ct Vx(n) = Ct Vx(n-1) - Cs AVDD + Cm AVDD (1 - d(n)),   Ct = Cs + Cpy + Crx + Cpx + Ch

The density of one-decisions is D = 1 - Cs/Cm, and a window of M cycles counts about M (1 - Cs/Cm). The count is ratiometric in AVDD and does not depend on Crx, on the comparator's offset or on vth; it falls as a finger lowers Cm. The hold buffer's own error e adds (Crx + Cs + Cpy) e to x every cycle and moves D by about (Crx + Cs) e/(Cm AVDD), so 2 mV at Crx 50 pF is one count at M = 64. x is reset only at the start of an RX column, and the counter discards a settle of 48 cycles after it.

The figures below are schematic figures at tt (code 3, M = 64), with the z-domain count beside each. The slow and fast corners, the Cm range, the buffer's offset under mismatch and the model's mutual mode are not run yet (signoff/pending). The mutual bench now runs the analog top with row drivers 0 and 1 and the six idle rows' inputs as a load (README, Mutual mode); the clean-clone CI of 3ee07e5 on that deck (2026-12-27) gave every figure of this table to the digits shown, with holds of 0.794, 3.337 and 11.228 mV and 382.9 uW.

| Figure | Limit | Transistors, tt | z-domain | Run |
|---|---|---|---|---|
| Count, Cm 2.0 / 1.7 pF, Crx 20 pF | | 32 / 26 | 32 / 26 | CI, mutual scan 0 |
| Touch separation, Cm 2.0 against 1.7 pF | at least 5 counts | 6 | 6 | CI, mutual scan 0 |
| Count, Crx 50 pF, first and next window after the column reset | | 31 and 31 | 32 and 32 | CI, mutual scan 1 |
| Count, Crx 10 pF | | 32 | 32 | CI, mutual scan 1 |
| Crx rejection, 10 against 50 pF | at most 1 count | 1 | 0 | CI, mutual scan 1 |
| Settle, first window against the next, Crx 50 pF | at most 1 count | 0 | 0 | CI, mutual scan 1 |
| Hold error, RX and y against the tracked x at the end of ph1, Crx 10 / 20 / 50 pF | at most 2 mV at 10 and 50 pF | 0.79 / 3.34 / 11.2 mV (50 pF unmet, signoff/pending) | | CI, mutual scans 1 and 0 |
| Power, both supplies, Crx and TX row 20 pF | at most 400 uW | 383 uW | | CI, mutual scan 0 |
| Hold buffer's phase margin, 10 / 50 pF | at least 60 degrees at tt, slow and fast | 95.7 / 101.2 degrees (slow 97.1 / 103.9, fast 94.8 / 99.4) | | CI, rxhold_loop |
| Hold buffer's unity gain and DC gain, 10 / 50 pF | | 4.14 / 1.09 MHz, 68.3 dB | | CI, rxhold_loop |
| Row driver's 10 to 90 % rise / fall into 50 pF | at most 30 ns at slow | 18.7 / 20.5 ns (slow 22.5 / 21.4, fast 15.8 / 19.8) | | CI, txdrive |

The 50 pF column counts one below the z-domain's 32. A hold error e moves the density by about (Crx + Cs) e/(Cm AVDD), so an error as large as the largest one read at 50 pF, 11.2 mV, in every cycle would take about 5 of the 64 counts; the row reads the largest error over the window's cycles, not their mean. The hold error at 50 pF stays open (doc/failures.md, Hold error at 50 pF): the buffer does not settle the row's kick into 52 pF within ph1 at the 40 uA tail that the 400 uW power row allows.

## Logic

The window counter (rtl/window_counter.sv) samples d and rst on the falling edge of the shifted clock. In self mode it clears on cycle 0 and registers the count after exactly 32 decisions. In mutual mode rst marks an RX column start: cycle 0 and a settle of 48 cycles are discarded, and windows of M = 32, 64, 128 or 256 cycles then follow back to back, each registered on the falling edge that samples the next window's first decision. Count and threshold are 9 bits and the count saturates at 511. A self-checking bench around the model and a decision pattern of its own for the mutual windows (benches/logic_bench.sv, a saturated M = 256 window included) and an Icarus reset test in both modes (benches/logic_reset.sv) run in CI, with no failed check and no unknown output. The routed counter has 280 cells; its setup and hold slack over the slow and fast corners with a 5 % derate and its violations are in the README's results table (CI).
