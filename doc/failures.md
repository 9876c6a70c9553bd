# Design failures

Each note gives what failed, why, and what was changed.

## Comparator decision followed the last one
The first SR latch hung each StrongARM output on the upper NMOS of a NAND stack, so the load on the latch outputs depended on the held state. Inputs of ±1 mV were then decided the same way as the previous cycle. Each StrongARM output now drives the bottom NMOS of its stack, and rising and falling ramps agree to within the 1 mV step of the offset bench.

## Sampler share equations could not give Cs on their own
The first sampler bench fitted Cs, Cpy and the x parasitic from one reference capacitor. Share voltages only fix the ratios of those three to the whole capacitance on x, so the fit returned zeros. The bench now runs every code with two references (4 and 8 times the nominal Cs), which makes the fit well posed. The known-answer tests in tests/test_sampler_fit.py cover the case with one reference, which must fail.

## Simulator stalls on the kit's long-channel devices
With Gear order 2, ngspice stopped with "timestep too small" in most sampler runs and in 24 of 30 offset runs. The stalls came at clock edges, and a phase generator made of long-channel PMOS delay chains (L of 5 to 14 um, gates or channels switched every cycle) failed on its own within 7 us. A phase generator without those devices ran 100 us cleanly, but Gear order 2 still stalled 1 to 3 times in 8 mismatch runs of the sampler bench, always at a comparator clock edge. The runs made here showed no circuit cause. The benches therefore run backward Euler (maxord=1) with reltol 1e-4 and trtol 14, which passed every sampler and offset run tried, and limit the step to 10 ns so that a long quiet stretch does not end in a step across a clock edge. The cost is about three times the run time of Gear order 2.

## Phase generator on delay chains
Besides the stalls above, the first phase generator's ph1 delay was set by the drain current of a long PMOS chain, and it drew 42 uA of crowbar current in its first Schmitt-trigger form. The delay is now a 75 fF MIM ramp discharged by a 1 uA copy of the bench bias, which gives 126 to 135 ns over the three corners, and the two short delays are rhigh RC stages.

## Power bench stalled at a clock edge
The power bench, which runs the counter as some hundred kit standard cells, stopped with "timestep too small" at node avdd 0.75 ns after the clock edge at 8 us, at the typical corner, in CI and here alike; the same run with a 20 pF decoupling capacitor on AVDD stopped at 11 us. The channel and the counter did nothing unusual at those edges. With the step limited to 2 ns in place of 10 ns the run finished (52 minutes of one core for the window), so the power deck sets that limit and the other decks keep 10 ns.
