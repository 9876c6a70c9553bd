# Design failures

Each note gives what failed, why, and what was changed.

## Comparator decision followed the last one
The first SR latch hung each StrongARM output on the upper NMOS of a NAND stack, so the load on the latch outputs depended on the held state. Inputs of ±1 mV were then decided the same way as the previous cycle. Each StrongARM output now drives the bottom NMOS of its stack, and rising and falling ramps agree to within the 1 mV step of the offset bench.

## Sampler share equations could not give Cs on their own
The first sampler bench fitted Cs, Cpy and the x parasitic from one reference capacitor. Share voltages only fix the ratios of those three to the whole capacitance on x, so the fit returned zeros. The bench now runs every code with two references (4 and 8 times the nominal Cs), which makes the fit well posed. The known-answer tests in tests/test_sampler_fit.py cover the case with one reference, which must fail.

## Simulator stalls on the kit's long-channel devices
With Gear order 2, ngspice stopped with "timestep too small" in most sampler runs and in 24 of 30 offset runs. The stalls came at clock edges, and a phase generator made of long-channel PMOS delay chains (L of 5 to 14 um, gates or channels switched every cycle) failed on its own within 7 us. A phase generator without those devices ran 100 us cleanly, but Gear order 2 still stalled 1 to 3 times in 8 mismatch runs of the sampler bench, always at a comparator clock edge. The runs made here showed no circuit cause. The benches therefore run backward Euler (maxord=1) with reltol 1e-4 and trtol 14, which passed every sampler and offset run tried, and limit the step to 10 ns so that a long quiet stretch does not end in a step across a clock edge. The cost is about three times the run time of Gear order 2. The benches have since moved to Gear order 2 at trtol 1 (see the window-cost note below).

## Phase generator on delay chains
Besides the stalls above, the first phase generator's ph1 delay was set by the drain current of a long PMOS chain, and it drew 42 uA of crowbar current in its first Schmitt-trigger form. The delay is now a 75 fF MIM ramp discharged by a 1 uA copy of the bench bias, which gives 126 to 135 ns over the three corners, and the two short delays are rhigh RC stages.

## Power bench stalled at a clock edge
The power bench, which runs the counter as some hundred kit standard cells, stopped with "timestep too small" at node avdd 0.75 ns after the clock edge at 8 us, at the typical corner, in CI and here alike; the same run with a 20 pF decoupling capacitor on AVDD stopped at 11 us. The channel and the counter did nothing unusual at those edges. With the step limited to 2 ns in place of 10 ns the run finished (52 minutes of one core for the window), so the power deck sets that limit and the other decks keep 10 ns.

## Window cost stays far above the CPU budget
A window of the channel costs several times the 60 s of the CPU budget. Device evaluation is 85 % of it: a 10 us stretch of the one-window table deck at tt with the trapezoidal rule took 34,219 Newton iterations at 1.29 ms of matrix load each, for 7,156 accepted and 2,614 rejected time points. Three attempts were recorded, each on the 10 pF window of the table deck at tt (runs in a scratch copy of the project, four to six ngspice runs side by side on this machine, so the seconds compare within an attempt and not with the 388 s measured alone before):

| Attempt | Change | Result |
|---|---|---|
| 1 | trapezoidal rule, reltol 1e-4, trtol 1 | 232 s a window at tt against 538 s for backward Euler at trtol 14; Vx at the first six decisions within 0.02 mV of it. Stalled at the slow corner at 2.532 us ("trouble with node xchan.xlsd.shifted"). With trtol 7 it stalled at tt at 7.502 us ("trouble with node avdd") |
| 2 | Gear order 2, reltol 1e-4, trtol 1 | 306, 294 and 268 s a window at tt, slow and fast, all three counting. Not tried on mismatch samples or the ripple deck. At reltol 1e-3 a 10 us stretch took 44.8 s against 126 s, but Vx parted from the reference by 229 mV at the fifth decision, so reltol stays at 1e-4 |
| 3 | Cs bank as binary groups of 1, 2 and 4 units switched straight by code0 to code2, with code buffers | 38 fewer static devices (the thermometer decoder), about a fifth of the channel's MOS devices; 504 s a window against 621 s for the thermometer bank (three runs side by side), still eight times the budget |

The run that stalled at 7.502 us was saved node by node. In it, several nodes leave the rails at clock edges, and these are the candidates for the Newton failures: z falls to -0.74 V when S3 and S4 close together in the reset cycle, since S3 pulls y down faster than the weak S4 holds z; the preamp output amp_inp is kicked to 4.05 V, 0.75 V above AVDD, when the StrongARM latch resets; and the inner stack nodes reset_stack (SR latch), ph1_stack and ph1_busy (phase generator) fall to -0.31 to -0.39 V. None of these is mended yet. The benches now run Gear order 2 at trtol 1, because backward Euler at trtol 14 would take CI past its 120-minute limit on this machine, and the core configuration stays out of CI (signoff/pending, window_cost).

## Code pins kicked by the select switches
The first binary Cs bank drove each select switch's NMOS gate straight from its code pin, which the bench feeds through 10 kohm. Every top-plate edge then kicked the pin through the gate capacitance of up to four switches (code1 moved between 3.25 and 3.38 V at 3.3 V), so a static pin became a node that moved every cycle. Two inverters a bit now drive the select gates, and the pin sees one inverter gate alone. On the one-window table deck at tt the buffered bank took 504 s, the unbuffered one 493 s and the thermometer bank of the first channel 621 s, in three runs side by side.

## Extracted sampler over its Cpy budget

The drawn sampler loads y with 80.9 fF at code 2 and tt against the 45 fF budget, where the schematic's estimate gives 33.6 fF (the model bench's share runs at tt, slow and fast, and `signoff sim layout/core.toml sampler` at tt, 2026-12-24). The y route between the bank, S1 and S3 and the select switches' diffusion carry about 47 fF more than the schematic's wire load. Cpy rises with code, from 36 fF at code 0 to 112 fF at code 7, as each switched-in unit adds its switch and stub. The model takes the extracted Cpy, so it still agreed with the transistors, and the extracted 20 pF count at tt was 8 (7 on the schematic).

Extracting the cell after the excursion mends (79.0 fF at code 2, CI of 6c459c3) showed where it sat. 45 fF was the wiring of the two switched-in units' top plates, 25 fF y's own wiring and 10.9 fF the devices, so smaller switches alone could not reach the budget. The select switches and park NMOS sat in one row below the array, so every top plate ran 27 to 57 um of Metal3 and 19 to 41 um of Metal2 down to it, on lines 0.25 to 0.3 um apart (top2 beside top5 for about 41 um gave 8.8 fF).

Mended by the redraw. Each switched unit has its own switch cluster (select TG, park NMOS and their ties) in the gap beside it, mirrored for the units that face left, so every top-plate route is the same few um. y runs alone in the middle of the two inner gaps and joins the switches there, the static code and select lines run on Metal3 under the unit plates, and z has the rightmost gap to itself. The gaps are wider than the minimum (9 um for the two inner column gaps, 4 um between core rows, 5 um to the dummy ring), because a switched plate's edge coupling to a parked or avss neighbour also counts in Cpy. The extracted Cpy at code 2 and tt is now 39.0 fF (sampler bench, `signoff sim signoff/core.toml sampler --corner tt --at code=2`, 2026-12-25). Of y's remaining 19 fF of wiring about 11 fF goes to avss, and the devices give the rest of the total. The cell grew from 10,218 to 11,068 um2.

## Power replay stalled at falling clock edges

The power bench's replay run (the recorded d, clk and rst into the three down-shifters and the counter) stops with "timestep too small" about 3.9 ns into a falling clk edge. With ngspice's debug output on, the first Newton iteration after the last accepted point gives NaN at every node, which is why ngspice names thr0, the first node of the deck, and why no smaller step gets past it. At that point clk is at 0.77 V and the output of the clk down-shifter's thick-oxide inverter has been kicked 16 mV below ground (tt, 10 ns, 20.504 us). The NaN comes from a device evaluation, since the recorded clk is a plain 5 ns ramp there, but which device gives it is not found.

The replay first ran the flow's synthesis, in which the clk down-shifter drove one inverter that clocked all 20 flip-flops. With a kit buffer between them the edges that stalled had passed, so that load was taken for the cause. The replay now runs the routed block, clock tree included, and there the down-shifter drives the tree's root buffer (sg13g2_buf_4) as on silicon. It stalls all the same, so the load was not the cause.

| Netlist | Corner | Step limit | Thinning | Outcome |
|---|---|---|---|---|
| synthesis | tt | 10 ns | 10 mV | stalled at 19.5 us (twice, once with vntol 10 uV) |
| synthesis | tt | 5 ns | 10 mV | ran the window in six runs |
| synthesis | tt | 5 ns | 20 mV | stalled at 36.5 us |
| synthesis | tt | 5 ns | 50 mV | stalled at 13.5 us |
| synthesis | tt | 2 ns | 10 mV | stalled at 19.5 us |
| routed | tt | 10 ns | 10 mV | stalled at 20.504 us (three runs) |
| routed | tt | 8 ns | 10 mV | stalled at 29.504 us |
| routed | tt | 5 ns | 10 mV | stalled at 24.504 us |
| routed | tt | 2 ns | 10 mV | stalled at 29.504 us |
| routed | tt | 10 ns | 20 mV | stalled at 36.504 us |
| routed | slow, fast | 10 ns | 10 mV | ran the window |
| routed | tt, slow, fast | 10 ns | 5 mV | ran the window |

The routed runs were made on 2026-12-25 with `signoff sim signoff/taycap.toml power --corner CORNER`, except the tt runs at 8, 5 and 2 ns and at 5 and 20 mV, which ran the replay deck alone on the recorded levels of the first tt run. The three down-shifters with the clock tree's five buffers and two input buffers alone (the recorded levels, 10 ns) did not stall, and neither did the routed block with clk from a pulse source (20 us).

The bench now keeps the 10 ns step limit of the other benches and thins the recorded levels to 5 mV, the one setting that ran the window at all three corners (README, Power). The cause is not found, so a change to the channel or the counter can move a falling edge onto the stall again.

## Extracted Cs above 1 % at codes 4 and 5

The drawn sampler's Cs reads +1.08 % at code 4 and +1.04 % at code 5 against the 1 % of the sampler's rows, at tt (the extracted sampler bench at all eight codes, `signoff sim signoff/core.toml sampler --corner tt`, 2026-12-25, and the CI run of a06a7cc). Codes 6 and 7 sit at +0.97 %. Small-signal runs on the extracted sampler with z grounded and the switches open (2026-12-24) showed that the group of four has top-plate routes of unequal length (27 to 56 um of Metal3) and that each unit's top plate couples 1.4 to 4.2 fF to z, which adds to Cs. Mended with the Cpy redraw above. With every top route short and the same in each group, and the z bottom plates joined by a 3 um Metal5 strap down each column in place of a full sheet across the row gaps (about 0.1 % off Cs at every code), Cs reads +0.18, +0.39, +0.45, +0.49, +0.52, +0.55, +0.56 and +0.58 % at codes 0 to 7 (the same sampler bench at tt, 2026-12-25). What is left is mostly each top plate's edge coupling to its own bottom plate, about 1.3 fF a unit.

## z and the preamp outputs past the rails

The excursion bench (benches/excursion.sp: phase generator, sampler and comparator on a 10 pF panel over a reset cycle and ten shares after it) found z at -384, -806 and -1948 mV at codes 0, 2 and 7 at fast, and amp_inp 1164 mV above AVDD at every code (`signoff sim signoff/taycap.toml excursion --corner fast --at code=N`, schematic of 22c7599, 2026-12-25). A forward-biased junction on z takes charge from Cs, and one on a preamp output disturbs the next decision.

- z. S3 and S4 closed on the same edges, and ph2b, which closes the S3 PMOS, fell one inverter before ph2, which closes S4. y then fell from AVDD through the strong S3 PMOS while z floated or was held only by the 0.5 um S4 NMOS, so z followed y down through Cs, more so as Cs grew against z's own capacitance. S4 is now one 8 um NMOS (its PMOS could not hold z near ground and is gone), and the share switch's NMOS is 0.5 um, so that the current it passes while S4 holds z leaves z near ground. ph2b now falls only once ph2 is high (a NAND of ph2 with its own set signal), so the S3 PMOS closes after S4 holds z.
- Parked top plates. With the strong S4 alone, z fell so fast after a one-decision that the parked units' top plates were kicked to -677 mV at code 2 at fast (sampler bench), against -166 mV before. ph2 now rises through 300 kohm (rhigh), about 10 ns into the S3 and S4 gates, and falls as before. The top plates then read -149, -173 and -74 mV at codes 0, 2 and 7 at fast.
- Preamp outputs. When the StrongARM resets, its precharge PMOS pull the inner nodes and the outputs to AVDD, and latch_tail rises behind them, so the input devices' gate-drain and gate-source capacitance push charge into each preamp output. Only the pair's 2 uA drains it, because the diode-connected load can only source current. 100 fF MIMs from amp_inp and amp_inm to avss now hold both outputs below AVDD.

After the mends the same bench read z at -51, -71 and -110 mV at fast and -49 and -74 mV at codes 2 and 7 at slow, and the preamp outputs stayed below AVDD at both corners. The pair deck kept its separation (2 at tt, 3 at slow and fast) and the table deck its counts (11, 7, 3 and 0) at tt. The rows z_undershoot and preamp_kick_inp and _inm hold the bench at codes 0, 2 and 7 at every corner in both configurations and at the crossings.

The stack nodes left outside the rails are listed rather than mended. Each is an inner node of a NAND or NOR stack, or a weak inverter's output, pulled below ground by the gate-drain capacitance of a fast edge. Its charge carries no signal, and the forward bias stays under 0.45 V, where the junction of a small n+ diffusion passes negligible current.

| Node | Block | Least level, slow to fast |
|---|---|---|
| ph1_stack | phase generator, ph1 NAND | -0.35 to -0.40 V |
| ph1_busy | phase generator, gap inverter | -0.25 to -0.41 V |
| clkc_stack | phase generator, clkc NAND | -0.09 to -0.16 V |
| reset_stack | comparator, SR latch | -0.26 to -0.34 V |
| set_stack | comparator, SR latch | -0.01 to -0.04 V |

The comparator's two stack nodes were read on the schematic at fast and slow with an earlier state of the bench on the same day. The bench now prints the phase generator's three, which both configurations simulate as schematics.

The select-switch fault (tests/faults/select_switch_oversized.patch) instantiated the unit select switches as the share switch. With the share switch's NMOS at 0.5 um it lifted Cpy only to 44.2 fF, under the 45 fF budget, so the fault now instantiates them as the precharge switch (91.0 fF, sampler bench at tt, code 2).

## trtol 7 after the excursion mends

With z and the preamp outputs inside the rails, the decks were run once more at trtol 7 and xtrtol 7 (Gear order 2, reltol 1e-4, the kit's model unchanged; a copy of signoff/taycap.toml with those two settings, `signoff sim ... -j 1`, 2026-12-25, with up to ten other runs on the machine):

| Deck | tt | slow | fast |
|---|---|---|---|
| reference window (table, 10 pF window) | ran, 142 s | not run | not run |
| table, four windows | stalled at 39.519 us | stalled at 4.017 us | stalled at 34.111 us |
| pair, two windows | stalled at 22.521 us | stalled at 15.116 us | ran, 145 s a window, separation 3 |

Every stall was "timestep too small" with the step at 1.25e-20 s. So the mends did not clear the stall, as the clamped diagnosis copy had suggested, and trtol 7 is not adopted: no clean-clone CI was run at that setting. This is the third recorded attempt on the window's cost, after the cheaper benches and the study of the stall (README, Run time), and the benches stay at trtol 1.

## Drawn comparator's systematic offset

The drawn comparator tripped 1.5 mV below vth without mismatch at tt, slow and fast (model bench, CI of 6c459c3), where its schematic trips within 0.001 mV. Its matched nets had different neighbours. amp_inp ran on the channel track between set_n and reset_n and amp_inm did not (0.80 and 0.75 fF against 0.04 and 0.02 fF), so the latch's common-mode fall at evaluation kicked only one preamp output. A single clock riser sat beside mid_reset (0.54 fF to clk against 0.10 fF for mid_set), q ran between set_n and reset_n (reset_n to q 0.71 fF against 0.10 fF for set_n to q_n), and neither quad had dummies.

The redraw gives amp_inp and amp_inm two neighbouring tracks of their own at the height of the latch's gates, each crossing both mid risers, and puts set_n and reset_n on the two middle channel tracks over the same span with q below and q_n above. The q and q_n risers, the clock risers and the latch_tail risers are mirrored pairs, and both quads have dummies at their row ends, strapped to avss, which LVS drops. The area stays 1,046 um2. The extracted couplings of the pairs now read 0.008 and 0.012 fF (amp_inp to set_n, amp_inm to reset_n), 0.33 and 0.26 fF (mid_reset and mid_set to clk) and 0.20 and 0.08 fF (reset_n to q, set_n to q_n). reset_n and set_n still couple 0.79 and 0.64 fF to clk, for a cause not found.

The offset bench without mismatch at tt now reads -0.50 mV drawn against +0.001 mV on the schematic (`signoff sim` of the offset bench with `--samples 0` on both configurations, 2026-12-25), and the new bench model_check reads the same 0.50 mV apart against the 1 mV of the row comparator_offset_drawn. The bench's 1 mV bracket reads any trip between about -0.85 and -0.15 mV as -0.5 mV. A twelve-step search on copies of the same two decks put the drawn trip near -0.20 mV and the schematic's between -0.06 and 0 mV. The extracted offset sigma over 30 samples at tt is 3.22 mV, as before.

## No planted slip reached the model

The fault that moves a parameter of the model (tests/faults/select_switch_oversized.patch) changed the schematic sampler, which the schematic configuration judges, while the model bench runs on the drawn core in the core configuration. Benches share no results, and the whole model bench costs about 25 core-minutes a corner, so no planted fault moved a figure of the model where the model runs.

The core configuration now has a short bench at tt, model_check (benches/model_check.py), which runs the model's own share run at code 2 on the drawn core and the model with that fit, and prints the fitted Cs, Cpy and Cpx and the model's counts at 10, 20, 30 and 50 pF. Its row model_fit_cpy holds the fitted Cpy to the 45 fF budget. The planted slip tests/faults/y_join_metal1.patch draws the y join on Metal1 along the whole array beside the avss rail, with the same connectivity, so DRC and LVS still pass. On a patched copy the fitted Cpy rose from 40.6 to 59.1 fF and the model's 20 pF count from 7 to 8 (`signoff sim signoff/core.toml model_check --corner tt`, 2026-12-25), and the sampler bench read 57.4 fF at code 2.

## Mutual-mode blocks slowed every self-mode window

The first cut of the mutual mode put the hold buffer, the row drivers and the late phases inside spice/channel.sp, which every self-mode bench runs. ngspice evaluates each of the kit's MOS devices at every Newton iteration whether it switches or not, so a window's cost grows with the device count. One window of the table deck at tt (`signoff sim signoff/taycap.toml table --corner tt --at table_windows=1`, scratch copies, 2026-12-25, with two or three other runs on the machine) took 139 s on the landed channel, and on the receive channel with the mode's changes:

| Variant | Seconds | Accepted time points |
|---|---|---|
| landed channel | 139 | 37,901 |
| all receive-channel changes, without the hold buffer and the row drivers | 200 | 40,395 |
| the same without the late phases (24 devices, all static in self mode) | 181 | 40,497 |
| the same without the ph2 sharpener (four devices) | 164 | 38,177 |
| the same with the selector's join gate removed | 157 | 38,177 |

The row drivers alone were 230 devices in their first form and the hold buffer's first cut 136, so the whole channel would have cost about twice the landed one in every self-mode window, which CI's 120 minutes cannot hold. The mode's blocks now sit in a new analog top, spice/taycap.sp, beside the receive channel: the hold buffer (spice/rxhold.sp), the late phases (spice/latephase.sp) and the row drivers (spice/txdrive.sp, 108 devices with one latch shared by the eight rows). The self-mode benches run the receive channel, which keeps only the mode's switches that self mode passes through (the selector's join, the S1 and S2 source switches and the S4 gate switch). The whole top runs one self-mode window at tt (bench whole, row whole_count_20pf) and the mutual bench. The idle blocks load the receive channel's nets only by junctions and gates: the track switch on x, the hold switches on the electrodes, one gate on d and the switch gates on the phases.

## ph2 sharpener moved ph2b ahead of S4

Driven straight by the 10 ns rise of ph2, the stacked ph2b NAND of the excursion mends conducts through both halves for several nanoseconds a cycle. That crowbar path is most of the 3.1 uW that the phase generator gained with the mends (Power, README). A sharpener of two minimum inverters in front of the NAND recovered 1.56 uW at tt, but its first inverter tripped at about 1.3 V, so ph2b fell before S4 held z and z fell to -131 mV at code 7 (-92 mV before). A first inverter with a weak long NMOS trips near 2 V and gave -83 mV, better than before, but that slow node cost about 10 % of every window's simulation time (table above), so the sharpener was taken out and the crowbar current stays, at 2.1 uW of the 60 uW limit.

## Row drivers held one latch a row

The first row drivers kept a set-reset latch for every row, so that a change of the row pins could never disturb a row that was already high, and skewed gate drivers for every output pair: 230 devices. They now share one latch, set by ph2_late after a zero decision and cleared by ph1_late, and each row is a NAND4 of the latch and its row code into one large inverter: 108 devices, with the same edges at tt, slow and fast (7.9 and 8.7 ns at tt into 20 pF, 22.5 and 21.4 ns at slow into 50 pF, txdrive bench). The row pins may therefore change only while no row is high, between ph1_late and ph2_late, and the mutual bench changes them in ph1.

## Sampler's ph2 track fell under the Metal2 area rule

With S4's gate moved from ph2 to its own pin ph2z, the sampler's ph2 track carried only the S3 NMOS gate, and the track shrank to a 0.3 um square under M2.d (0.144 um2). Every track is now drawn at least 0.5 um long.

## Offset search read trips to the nearest 0.5 mV

The offset bench's seven-step search closed on a 1 mV bracket, so row comparator_offset_drawn, which allows 1 mV between the drawn and the schematic comparator, was judged at half its width. The search now takes eleven steps down to 62.5 uV. Near the trip the decision alternates with the last decision over a band of about 0.06 to 0.3 mV, so several steps can alternate; the offset is the middle of the inputs that alternated, or midway between the highest input decided low and the lowest decided high where none did. Without mismatch at tt the schematic reads -0.029 mV and the drawn comparator -0.190 mV (`signoff sim ... offset --corner tt --samples 0` on each configuration, 2026-12-25).

## Offset search failed samples at its new resolution

The clean-clone CI of 2581c70 failed the schematic configuration on row comparator_offset_sigma, and runs of the offset bench on both configurations the next day (`signoff sim signoff/taycap.toml ... offset -j 8` and `signoff sim signoff/core.toml offset -j 6`, 2026-12-26) found two faults of benches/offset.py, both met only once the eleven-step search put its last steps within a few tens of microvolts of the trip:

- At slow, schematic sample 14 read high, low, low in its last step, at -5.1875 mV, 62.5 uV below a step that alternated, and the script refused a step whose cycles neither agree nor alternate. Cycle 1 follows cycle 0, whose latch the operating point leaves in any state, so it can differ from the cycles after it. The script now takes a step's outcome from cycles 2 and 3 where they agree, still takes three alternating cycles as the trip, and still fails a step whose last two cycles disagree otherwise.
- On the drawn comparator five of 90 samples (one at tt, four at slow) closed on a 62.5 uV bracket of tried inputs that read back 70 uV wide, as the deck prints the inputs to a few microvolts (at most 6 uV from the tried value in these 180 samples), and the script judged the closure on the read-back inputs against a 70 uV bound. It now judges the closure on the inputs tried.

Both recorded searches are test cases in tests/cases/ with their known answers (-5.12 and 0.595 mV). With the mended script the same runs give sigmas of 4.38, 4.48 and 4.27 mV on the schematic and 3.26, 3.27 and 3.29 mV on the drawn comparator at tt, slow and fast.

## ph2b_stack below ground

The stacked ph2b NAND's inner node ph2b_stack falls to -0.17 to -0.25 V when ph2 falls while ph2_set_n has already turned the upper NMOS off. Like the stack nodes listed under the excursion mends, it carries no signal and its forward bias stays well under 0.45 V, so it is listed rather than mended.

| Node | Block | Least level, slow to fast |
|---|---|---|
| ph2b_stack | phase generator, ph2b NAND | -0.17 to -0.25 V |

## Clock-tree dummy loads broke the counter's netlist

With the 9-bit counter the flow's clock-tree synthesis inserts two dummy-load inverters whose outputs connect to nothing, and scripts/gates_to_spice.py refused the netlist. An output pin left open now gets a net of its own; an open input still fails.

## Hold buffer: the auto-zeroed first cut was too dear to simulate

The first hold buffer was an auto-zeroed track-and-hold: the amplifier's inputs sat at one fixed level whatever x was, its tail ran at 4 uA while auto-zeroing and 20 uA from ph1 to ph2, and every mirror was cascoded (136 devices). On its own bench it held the column within 0.16 mV at 10 pF and 0.43 mV at 50 pF at tt, with 79 to 101 degrees of phase margin. In the channel two things failed. With mode high from the first instant, ngspice's operating point failed in mutual mode (gmin and source stepping both failed, at tt), and its own bench saw the same at slow. And a run of 45 cycles of the whole top took more than 13 minutes of one core where the simpler buffer below took about 9.5 (two scratch runs side by side, 2026-12-25), which the mutual bench's 290-cycle run cannot afford in CI.

The buffer is now a PMOS-input OTA with a wide-swing cascode NMOS mirror in a unity-gain follower, with a 1 pF track capacitor and a 2 pF line capacitor (65 devices; a 60 uA tail at first, 40 uA in the end, below). Its first sizes (pair 40/1 um, mirror 8/4 um, no cascode) had a DC gain of 52 dB and a unity gain of only 0.7 MHz at 50 pF, and in the channel RX ended 0.6 to 1.7 mV off at 20 pF, following x. The drift with x came from the pair's unequal drain voltages. With the pair at 400/2 um and 16/2 um cascodes the static error at the 60 uA tail is -0.14 to -0.63 mV for x from 1.2 to 2.3 V (DC runs at tt, ph1 held), and the gain is 65.6 dB. The benches set mode 25 ns into each run, so that the operating point is found in self mode.

The mutual mode's ph1 now starts about 35 ns after ph2 falls, where self mode waits about 125 ns for the decision: a second sink of 4 uA, switched on in mutual mode, discharges the phase generator's release ramp five times faster. z no longer follows d in mutual mode, and the buffer gains about 85 ns to settle the row's kick, about one time constant at 50 pF.

## Mutual power over its budget

With a 60 uA tail and 5 uA in each of its bias branches, the hold buffer drew 231 uW, and scan 0 of the mutual bench measured 469 uW at tt against the 400 uW of row mutual_power (`signoff sim signoff/mutual.toml mutual --at scan=0`, 2026-12-25). The TX row of the bench is 20 pF of its own and 2 pF to each of four columns, about 150 uW at D = 1/2, where the plan counted 110 uW for a 20 pF row. Three changes were tried:

| Attempt | Result |
|---|---|
| 1. The tail switched on only while ph2 is low, the line being needed in ph1 alone | the tail's step, coupled through the pair's gate into the floating hold capacitor as the track switch opened, left RX 73 to 78 mV above the tracked x in every cycle (scan 2); taken out |
| 2. Tail 45 uA, bias branches 2.5 uA | about 403 uW by the supply currents, still over |
| 3. Tail 40 uA, bias branches 2.5 uA, a longer cascode diode to keep the mirror's cascodes saturated at the lower current | static error -0.14 to -0.54 mV over x from 1.2 to 2.3 V, 68.3 dB of gain, unity gain 1.09 MHz at 50 pF; the mutual rows are run on it (README, Mutual mode) |

## Hold error at 50 pF

The hold buffer leaves RX and y alternately above and below the tracked x at the end of ph1 at Crx 50 pF, as the row's kick alternates in sign from one cycle to the next, so it does not settle the kick into the column's 52 pF within the 455 ns from the start of ph1. Four runs at tt (2026-12-25), each the largest gap over a window:

| Tail, hold capacitor | Run | Hold error at 50 pF | Hold error at 10 pF | Power |
|---|---|---|---|---|
| 60 uA, 1 pF | mutual bench, scan 1 | 7.97 mV (+4.5 and -7.9 mV in turn) | 0.47 mV | 469 uW (scan 0) |
| 40 uA, 1 pF | mutual bench, scan 1 | 11.2 mV | 0.79 mV | 383 uW (scan 0) |
| 40 uA, 4 pF | scan 2 moved to the 50 pF column, cycles 33 to 44 | 9.17 mV | | |
| 60 uA, 4 pF | the same | 5.93 mV | | over 400 uW |

A small-signal reading of the loop (unity gain 1.1 to 1.4 MHz at 50 pF) would settle a 64 mV kick to about 1 mV in that time, so the buffer's large-signal response, not its bandwidth, sets the error; the run that shows where was not made. The first, auto-zeroed buffer, whose tail rose to 20 uA through a 1:5 mirror in ph1 only, held 50 pF within 0.43 mV on its own bench, but cost too much simulation time in the channel (above). The row stays on signoff/pending with its best figure; the 40 uA buffer is kept, as it meets the power row and every other mutual row at tt.

## Two benches ran out of time on a slower machine

In the clean-clone CI of c1cf50f (8 cores, 2026-12-26, a reference window of 235 s before the run), the model_check bench had not finished its share deck at tt after its 4 minutes, so rows model_fit_cpy and comparator_offset_drawn got no value and the planted fault on the drawn core could not be judged; the whole bench took 15.2 of its 16 minutes. Both limits came from runs on machines whose window cost 145 to 157 s, with fewer runs beside them. They now come from that CI's runs times 2.4 (README, Run time): 10 minutes for model_check and 37 for whole. The same CI's runs set the other benches whose minutes were below that product: the mutual, model, power, ripple, pair and the core's excursion benches.

## Two layout builds at once removed each other's kit files

In the clean-clone CI of 1278e85 the planted fault output_via_missing failed to build: its copy's `make gds` stopped on a missing /tmp/pnpMPA_code_pre.py. The kit's cell library writes each of its cells' preprocessed source under a fixed name in the temp folder and removes it once loaded, and the two faults' copies built their layouts at the same time. Two copies of the tree building at once, the second started 0 to 0.75 s after the first, hit the missing file once in 26 pairs; with each klayout run given a temp folder of its own (Makefile), none did in 40 pairs, and both cells came out the same as before (klayout's layout compare, 2026-12-27).

## Window cost on a slower machine

The reference window took 281 s alone on 2026-12-27 before any other work (`make reference`) and 278 s an hour later, against 174 s on the machine of the last landing. The clean-clone CI of 1278e85 spent 1050 core-minutes of CPU at a 294 s window, so on 8 cores no order of its runs could end within CI's 120 minutes at that speed. A profile of 5 us of the table deck at tt (`perf record`, scratch copy) put 53 % of the time in the kit's PSP evaluation and 13 % in the maths library under it; a cycle took about 1,000 accepted steps, some 600 of them inside five spans of about a nanosecond at the phase generator's edges, where steps fall to 3 to 6 ps. The kit's buffers behind the down-shifters set none of that: the same stretch without them took the same steps within 3 %.

Settings tried on scratch copies of the CI's decks (2026-12-27, up to nine runs side by side on 8 cores; seconds compare within a line only):

| Setting | Result |
|---|---|
| `.option klu` | 105 s for 8 us of the table deck against 51 s with the decks' own solver (Sparse here), 64,378 Newton iterations against 38,062 |
| chgtol 1e-13 (ten times the default) | 8 us of the table deck in 30 s against 48 s, one table window's 32 decisions the same and Vx within 0.06 mV; but 5 of 8 of the CI's runs stalled with "timestep too small" (table at slow and fast, ripple at slow, the model bench's first scan at slow, the power replay); 3e-13 and 1e-12 stalled within 2 us |
| chgtol 1e-13 with a 2 ns step limit | 2 of the same 8 runs stalled (the model scan at slow, the power replay) |
| trapezoidal rule with chgtol 1e-13 | stalled in the table window at 20 us and in the mutual bench at 6 us |
| trapezoidal rule, reltol 1e-4, trtol 1 | 8 us of the table deck in 35 s against 48 s for Gear order 2 side by side, 12 us of the mutual bench in 229 s against 258 s; one table window's 32 decisions the same and Vx within 6 uV. The same 8 of the CI's runs (table at slow and fast, pair at slow, ripple at slow and 10 kHz, the model bench's first scan at slow, the core's pair at fast, the whole top at tt, the power replay at tt) ran side by side without a stall, all 768 decisions of the seven window runs and every count the same as in the CI of 1278e85, margins within 0.014 mV, and the replay's DVDD power 1.605 uW against 1.603. But in the clean-clone CI of cd9f90b at this setting, 5 of the first 148 runs stalled: the model bench's scans 1 and 2 and share 2 at slow and the core's pair at slow (extracted core), and pair sample 15 at tt (schematic). That CI was stopped after 70 minutes and the setting taken back |

So the benches stay at Gear order 2, reltol 1e-4 and trtol 1, and no setting tried reaches CI's 120 minutes on this machine. Two changes to the order of the runs stay, as they change no figure. The mutual bench's scan 1 ran the 50 pF column and then the 10 pF column in one run of 295 us, 153.8 minutes in the CI of 1278e85; its columns now run at once as two decks of 181 and 117 us under one command (benches/mutual.py), each from its own column reset. And the configurations' shares of the cores come from a schedule of that CI's measured runs (each run's CPU time taken as its wall time times its share of the cores while it ran, the queues in signoff's order, faults after rows). That schedule reproduces the measured end (168.4 minutes against 167.9 for the last run), ends at 161 minutes with the split scan and the old shares, and at 148 minutes with six schematic, three core and three mutual runs at once (up to 13 ngspice runs on 8 cores), all at that CI's speed: so CI ends within 120 minutes only where the window costs less than about 230 s. These are estimates of a model of the schedule, not runs.

On 2026-12-27 the window took 295 s alone (`make reference`, 11:00 UTC, a machine with Intel Xeon cores at 2.0 GHz in place of the AMD EPYC of the runs above). Three more checks were made on scratch copies:

| Check | Result |
|---|---|
| The step limit: the reference deck at 10, 30 and 100 ns, three copies side by side | 10 ns: 371 s, 38,151 accepted and 15,236 rejected steps, 176,309 Newton iterations; 30 ns: 379 s, 37,122 accepted steps, 174,190 iterations; 100 ns: "timestep too small" at 31 us. The 10 ns limit binds few steps, so it stays |
| Sharing the cores: 8 us of the table deck, one, four and eight copies at once | 65 s alone, 59 to 75 s (mean 66) with four and 62 to 72 s (mean 66) with eight: the eight cores scale, so CI's length is set by its core-minutes and not by runs that slow each other |
| The mutual bench on two of the eight row drivers (Mutual mode in the README) | scan 2 at tt in 665 s against 785 s on the whole top, and the hold 0.793 mV against 0.791, side by side with a third run whose six idle rows were left out without their load (656 s, 0.792 mV); kept, as the architecture's short deck |


## The flow bench's time-out under CI's load

In the clean-clone CI of 3a76a11 (2026-12-27, a 295 s reference window) the flow bench had not ended after its 3 minutes, so rows flow_setup_slack, flow_hold_slack and flow_violations got no value and the schematic configuration failed on them alone. OpenROAD ran there beside 12 ngspice runs on 8 cores, and its 3 minutes came from 71 s on 2026-12-25 on a faster machine with little beside it. Alone on this machine after `make rtl` it took 140 s and met all three rows (377.8 ns setup slack, 0.187 ns hold slack, no violation; `signoff sim signoff/taycap.toml flow`). Its minutes are now that time times 2.4 and times 13/8 for up to 13 runs on 8 cores, 10 minutes. No CI was run after the change.
