Design review
=============

The plan was broken by reviews that worked concrete cases through it (headroom, range,
timing, start-up and the CPU time of the longest run) at the worst corner. Each finding
below held for the plan. The table gives the failing case, how serious it is, what was
changed and which test or run now covers it. Figures quoted as results name the run that
made them in the README's results table.

Rows M1 to M3 come from a review of the real-number model, its bench, the logic benches,
the flow script and the Cpy fault, which read the sources and worked cases by arithmetic
and in Icarus; it made no transistor run. It found the model's recurrence, count convention
and offset sign, the bench's independent tally, the reset test's starting states and the
flow's constraint arithmetic holding.

Rows V1 to V4 are faults found in the project when the drawn core and the power row were
brought into CI. Rows P1 to P5 are the findings of the review of that change of plan
(Design review of the architecture, section Review of the changes after the drawn core),
each with the run or test that now covers it here.

Rows W1 to W5 and Y1 to Y4 are faults found in the project after the core joined CI. Rows
CQ1 to CQ5 are findings Q1 to Q5 of the review of the next change of plan (Design review of
the architecture, section Review of the changes after the core joined CI), renamed here
because this table already has a Q1.

Rows MM1 to MM5 are findings M1 to M5 of the review of the mutual-capacitance mode (Design
review of the architecture, section Review of the mutual-capacitance mode), renamed here
because this table already has an M1 to M3. Rows X1 to X3 are faults found in the project
while the mode was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cpy of 65 fF at the slow corner (Cs 0.825 pF) moves the 20 pF count from 8 to 9,
       so a touch threshold of 9 flags an untouched panel. The first Cpy budget left out
       the inner nodes of switched-in units and the injected charge.
     - serious
     - Cpy budget of 45 fF at code 2 counting every node that swings between AVDD and Vx,
       near-minimum select switches, threshold pin at 10 in the function rows.
     - Row ``sampler_cpy`` of the sampler bench (fitted Cpy at code 2, typical corner);
       the table bench's ``margin_mv`` (least distance of Vx from vth) at every corner.
   * - R2
     - The benches as first planned needed about 216 window-runs, which does not fit the
       CI time at 60 s a window.
     - serious
     - No settling window (three cycles before the first reset), about 156 window-runs.
     - Seconds per window of each bench and the whole CI time, in the README's
       verification section. Still open: the CI run of 2026-12-24 measured about 350 s
       a window and 108 minutes for the whole of CI, so the 30-minute aim is
       missed; listed in signoff/pending.
   * - R3
     - A deselected electrode floats at its last Vx. If sel changes well before the
       reset ends, the new panel starts charged and counts wrong (30 pF counts 5, not 3).
     - serious
     - sel changes within 20 ns after rst rises; selector plus S5 under 2 kohm at slow,
       so 50 pF falls from 2 V below 0.1 mV within cycle 0.
     - The table bench starts every electrode at 2 V and scans four panels; its counts are
       held by the count rows and ``function_corners``.
   * - R4
     - With S2 closed from the start of ph1, z is driven by the previous decision until
       the new one is valid. A stale one kicks y 0.4 to 0.8 V above AVDD through Cs and
       drags parked top plates below ground.
     - serious
     - ph1 rises about 130 ns after ph2 falls (a 1 uA ramp on a MIM capacitor, at least
       125 ns at every corner), clkc 10 ns after ph2 falls; the park NMOS is several times
       stronger than S4.
     - Rows ``sampler_y_overshoot`` (at most 300 mV above AVDD) and
       ``sampler_top_plates`` (at least -300 mV), fast corner, codes 0, 2 and 7.
   * - R5
     - A 12.6 um unit is 240 fF, so Cs at code 2 is 4 % low and the 30 pF count drops to
       the edge of its band.
     - minor
     - 12.86 um square units (250 fF).
     - Rows ``sampler_cs_code0``, ``sampler_cs_code2`` and ``sampler_cs_code7`` (within
       1 % at the typical corner).
   * - R6
     - All eight bottom plates sit on z (about 2 pF at every code), and a 24 kohm path
       gives fewer than ten time constants in a shortened ph1.
     - minor
     - z load stated as 2 pF; y and z paths well under 15 kohm; residual criterion of
       0.1 % of the charge on Cs.
     - Row ``sampler_residual``, slow corner, codes 0, 2 and 7.
   * - Q1
     - Panel separation and offset sigma are required on the extracted layout too, but
       the only planned rows judge schematics, so a layout that unbalances the comparator
       or loads x could miss either requirement while both rows pass.
     - serious
     - A configuration of kind analog (signoff/core.toml) for the drawn sampler and
       comparator, with the rows separation_15_21_extracted and
       comparator_offset_sigma_extracted of the locked core limits.
     - Rows ``separation_15_21_extracted`` and ``comparator_offset_sigma_extracted`` of
       the core configuration, which CI runs whole beside the schematic one (row V1).
   * - S1
     - A window of the channel costs about 350 s of a core against the 60 s of the CPU
       budget, and CI took 108 of its 120 minutes on 8 cores, so nothing more fits and a
       2-core machine would overrun.
     - serious
     - Three attempts on the window cost: the trapezoidal rule at trtol 1, Gear order 2 at
       trtol 1, and the Cs bank as binary groups (doc/failures.md). None reaches 60 s;
       the power deck's run is cut to 5 minutes so that it no longer holds CI for 30.
     - The README's run-time table and the clean-clone CI run it names. The 60 s gate was
       replaced by a CI budget scaled by a reference window (row V4); ``ci_time`` stays
       in signoff/pending while CI is over that budget.
   * - S2
     - The power row is never judged in CI, because its deck needs 52 minutes of a core.
     - serious
     - A two-run power bench (the channel window, then the replayed d, clk and rst into
       the down-shifters and the standard-cell counter).
     - Row ``power`` in CI (benches/power.py).
   * - S3
     - The comparator's tail was one device with m=2, so both copies of the bias diode
       drew one mismatch sample and the offset sigma read low.
     - minor
     - The tail is two separate instances.
     - Row ``comparator_offset_sigma`` (30 samples at tt, slow and fast).
   * - N1
     - About 170 window-runs at 350 s are about 1,000 core-minutes, past the 120-minute
       limit on 8 cores before the layout checks.
     - serious
     - The core configuration joins CI only when window-runs times the measured window
       cost is under 200 core-minutes. Since replaced by the CI budget of row V4, under
       which the core configuration runs in CI.
     - The README's run-time table, from the clean-clone CI run.
   * - N2
     - A fault on model_agreement would rerun the model bench at all three corners.
     - serious
     - The model's fault is to fail a short project row at tt alone.
     - Not built yet: ``fault_circuit_model`` in signoff/pending.
   * - N3
     - Once drawn, the schematics of the sampler and comparator would become LVS sources
       without wire loads, and the schematic rows would run with no wiring.
     - serious
     - The hand-written schematics keep their wire loads and signoff/taycap.toml simulates
       them. The LVS source is made by scripts/lvs_source.py (make lvs), which drops the
       cparasitic lines alone.
     - tests/test_lvs_source.py: the built sources of both blocks differ from the
       schematics by cparasitic lines alone.
   * - N4
     - Codes 0, 2 and 7 read the same with the code bus reversed, so a reversed bus passes
       every row that runs only those codes.
     - serious
     - The sampler bench runs one code a run, all eight at tt, each held within 1 %. The
       planted fault code_bus_reversed reverses the bus at the bank.
     - Rows ``sampler_cs_code0`` to ``sampler_cs_code7``; the fault must fail
       ``sampler_cs_code1``.
   * - N5
     - In a two-run power bench, replayed down-shifted waveforms from ideal sources would
       leave the down-shifters unloaded and the cells' input charge unsupplied.
     - minor
     - The second run replays the AVDD-domain d, clk and rst through 1 kohm into the
       down-shifters, which drive the standard-cell counter, and all DVDD current is taken
       from that run.
     - Row ``power``; tests/test_power.py.
   * - M1
     - The circuit fault that moves a model parameter (select switches as share switches,
       Cpy 54.8 fF) changes the schematic sampler only. The model bench runs on the drawn
       sampler in the core configuration, so the fault leaves every model figure unchanged.
     - serious
     - Not mended. The fault stays on the schematic's ``sampler_cpy`` row. The core
       configuration now runs in CI, so a slip in the drawn sampler or comparator that
       moves a model parameter can be planted there.
     - Row ``fault_model_core`` in signoff/pending.
   * - M2
     - The model bench runs about 18 window-runs a corner (three scans and eight share runs
       of the whole front end at two references), 55 over three corners against the 27 of
       the CPU budget.
     - minor
     - Both references of a code share one run of 21.35 us with one settling, sized from
       the z-domain recursion so that each reference gives decisions of both values.
     - The model bench's run times in the README's run-time table (clean-clone CI run);
       tests/test_sampler_fit.py holds the fit at the new references.
   * - M3
     - ready stays high once set, so a later window that never registered would leave the
       previous count in place and pass, for example a lost 45 pF window after a 40 pF one
       that also counts 0.
     - minor
     - Every window deck reads the down-shifted decision where the counter samples it, and
       benches/windows.py holds each registered count to the sum of its own window's 32
       decisions. The model bench's scans use the same check.
     - tests/test_windows.py (StaleCountTest) and every window bench in CI (table, pair,
       ripple, power and the model's scans).

   * - V1
     - The core configuration and the power row were never judged in CI, and the extracted
       separation and offset rows had never been run.
     - serious
     - signoff/core.toml runs in CI beside signoff/taycap.toml, after the build makes the
       GDS and the LVS sources from the clone; the power row has its two-run bench.
     - Every row of signoff/core.toml and the row ``power`` in the clean-clone CI run.
   * - V2
     - The model bench's scans ran whatever code the deck defaulted to, so a change of the
       sweep code would compare the model at one code with the transistors at another.
     - serious
     - The bench passes the code to every scan and share run, each run prints the code
       that its pins carried, and the bench fails on any other.
     - tests/test_model_bench.py (runs printed at another code fail).
   * - V3
     - The fitted x capacitance (the model's Cpx) had no known-answer test, so a factor of
       2 on that column passed every test.
     - minor
     - A known-answer test at codes 0 and 7.
     - tests/test_sampler_fit.py (test_x_parasitic_at_two_codes).
   * - V4
     - The run-time gate rested on seconds measured with other work on the machine, and
       no reference tied a time to its machine.
     - serious
     - The reference window (the table deck cut to one window at tt, run alone, ``make
       reference``) scales the CI budget. CI prints the ngspice time of every bench from
       its run folders (scripts/run_times.py).
     - The README's run-time table; tests/test_run_times.py.
   * - P1
     - CI with both configurations would take about 300 to 330 core-minutes, near the
       120-minute limit on a machine 2.4 times slower.
     - serious
     - Rippled windows by the phases they must cover (three at 10 kHz, one at 100 kHz),
       share runs sized from the fit, the offset found by a successive-approximation
       search, and both configurations side by side.
     - The README's run-time table, from the clean-clone CI run; ``ci_time`` in
       signoff/pending while over budget.
   * - P2
     - Share runs of a few cycles give decisions of one value only, so the fit fails.
     - serious
     - Both references of a code in one deck, with shares counted from the z-domain
       recursion at the corners' extremes of Cs and Cpy.
     - The model bench at every corner in CI; tests/test_model_bench.py.
   * - P3
     - Checking a count against its margins with a 3 mV allowance fails about one
       mismatch sample in five.
     - serious
     - Counts are checked against the down-shifted decisions (row M3).
     - tests/test_windows.py and the pair rows under mismatch in CI.
   * - P4
     - The replay run keeps the standard-cell counter, whose measured window took 52
       core-minutes, so 10 minutes of a core was unproven.
     - serious
     - The replay was timed on its own at tt before the bench was built: 347 to 484 s
       over six runs, with other work on the machine, so the bench needs about 4.5
       reference windows (9.3 minutes of a core on the reference machine). It stalls at
       other step limits (``power_replay_stall`` in signoff/pending).
     - Row ``power`` in CI, with the bench's minutes in the README.
   * - P5
     - The extracted Cs rows at codes 4 and 5 read +1.10 and +1.06 % in the model's fit,
       so the core configuration would turn CI red.
     - serious
     - The extracted sampler bench ran at all eight codes before the configuration joined
       CI. Codes 4 and 5 (+1.08 and +1.04 %) and Cpy (81.1 fF) miss and stand in
       signoff/pending until the layout is repaired.
     - Rows ``sampler_cs_code0_extracted`` to ``sampler_cs_code7_extracted`` and
       ``sampler_cpy_extracted`` in CI.
   * - W1
     - The drawn sampler loaded y with 80.9 fF at code 2 against the 45 fF budget, mostly
       the wiring of the switched-in units' top plates, which ran 27 to 57 um down to a
       switch row below the array, and y's own route.
     - serious
     - Each unit's select switch and park NMOS sit in the gap beside it, so every top
       route is a few um long and the same within its group, and y runs alone as the one
       long trunk (doc/failures.md). Cpy at code 2 reads 39.0 fF and Cs lies within
       +0.59 % at every code (CI).
     - Rows ``sampler_cpy_extracted`` and ``sampler_cs_code0_extracted`` to
       ``sampler_cs_code7_extracted``, and ``model_fit_cpy`` of the model's own fit.
   * - W2
     - The drawn comparator's matched nets had different neighbours (amp_inp beside
       set_n and reset_n, one clock riser beside mid_reset) and its quads had no dummies.
       It tripped 1.5 mV below vth without mismatch, where the schematic trips within
       0.001 mV.
     - serious
     - The matched nets run on mirrored tracks with the same neighbours, the clock and
       latch_tail risers are mirrored pairs, and both quads end in dummies. The drawn
       offset reads -0.50 mV against +0.001 mV on the schematic (offset bench, 1 mV
       search).
     - Row ``comparator_offset_drawn`` of the bench model_check, which runs the offset
       deck on the drawn comparator and on its schematic in the same run.
   * - W3
     - z fell to -0.38, -0.81 and -1.95 V at codes 0, 2 and 7 at fast when S3 and S4
       closed together, and the preamp output rose 1.16 V above AVDD when the StrongARM
       reset, so junctions on z and on the preamp outputs were forward-biased.
     - serious
     - S4 is an 8 um NMOS and the share switch's NMOS 0.5 um, ph2 rises through 300 kohm
       and ph2b falls only once ph2 is high, so S4 holds z before the S3 PMOS moves y;
       100 fF MIMs hold the preamp outputs (doc/failures.md).
     - Rows ``z_undershoot``, ``preamp_kick_inp`` and ``preamp_kick_inm`` of the
       excursion bench at codes 0, 2 and 7, every corner, in both configurations, and at
       the six crossings (doc/crossings.md).
   * - W4
     - No planted fault moved a figure of the model where the model runs: the Cpy fault
       changed the schematic sampler, which the model bench never simulates.
     - serious
     - A slip in the drawn sampler that LVS cannot see (tests/faults/y_join_metal1.patch,
       the y join drawn on Metal1 along the array) lifts the Cpy that the model's own share
       run fits at code 2.
     - ``fault_model_core``: the fault entry of the core configuration on row
       ``model_fit_cpy``.
   * - W5
     - The simulator stalls in the StrongARM's PMOS at trtol above 1, which holds every
       window at its present cost.
     - serious
     - Tried once more after the excursion mends: at trtol 7 the table deck stalled at
       all three corners and the pair deck at tt and slow, so trtol 1 stays.
     - The run-time table of the README (the setting in force) and the attempt in
       doc/failures.md; ``ci_time`` in signoff/pending.
   * - Y1
     - The power replay drove the counter's 20-flop clock inverter from the down-shifter's
       minimum inverter, a load that the routed counter does not present.
     - minor
     - ``make rtl`` runs the flow through routing and copies OpenROAD's netlist to
       build/rtl, so the replay's clk down-shifter drives the clock tree's root buffer and
       d and rst drive the flow's input buffers. Fill cells, which have no devices, are
       left out. The replay measures every down-shifter's delay, 2.67 ns at slow against
       the 50 ns budget. The replay still stalled at other settings, so the diagnosis that
       blamed that load was wrong (doc/failures.md).
     - Row ``power`` on the routed netlist (CI at tt; by hand at tt, slow and fast,
       2026-12-25); tests/test_gates_to_spice.py and tests/test_power.py.
   * - Y2
     - In the clean-clone CI of a06a7cc the power bench started last and ran alone for
       its final 8 minutes while seven cores idled, and up to 17 ngspice runs shared 8
       cores, as each model corner ran three decks of its own.
     - minor
     - signoff starts runs in the order of the locked rows, so neither the power bench
       nor the model corners can go first. No more ngspice runs start than there are
       cores: from three cores the core configuration runs on a third of them with the
       model bench's decks counted in that share, and below three the configurations run
       one after the other.
     - The README's run-time table from the clean-clone CI run.
   * - Y3
     - The sampler bench's operating point at fast, code 0, needed ngspice's transient
       fallback: before the first reset S3 joins x, y and the switched-in top plates while
       S1 and S5 are open, and x floated near vth.
     - minor
     - ``.ic v(x)=0`` in the sampler and excursion benches starts them as after a reset.
     - The sampler rows of both configurations, with no fallback note in the CI run.
   * - Y4
     - Clocked by the phase generator's clkc, the drawn comparator trips more than 1 mV
       below its schematic at tt; the offset deck's 5 ns clock edges hide it.
     - minor
     - None yet; the documents give the deck's clock.
     - Not covered.
   * - CQ1
     - 300 core-minutes at a 125 s reference window is 150 minutes on a 2-core machine,
       past CI's 120-minute limit.
     - serious
     - The summed time is also held to 110 core-minutes a core at the machine's own
       speed, the smaller limit holding. Below three cores the Makefile runs the two
       configurations one after the other on every core.
     - ``ci_time`` in signoff/pending with both figures, and the README's run-time table.
   * - CQ2
     - A looser truncation bound judged on a few decks leaves most rows unchecked, and the
       separation at slow sits at its limit.
     - serious
     - trtol 7 would be adopted only after a whole clean-clone CI at that setting with
       every row compared with trtol 1. The decks stalled first, so no such run was made.
     - doc/failures.md, section trtol 7 after the excursion mends.
   * - CQ3
     - A slip aimed at the extracted sampler's Cpy row moves no figure of the model,
       because benches share no results and the whole model bench costs about 25
       core-minutes a corner.
     - serious
     - The short bench model_check runs the model's share run at code 2 on the drawn core
       and the model at tt, and prints the fitted Cs, Cpy and Cpx and the model's counts
       at 10, 20, 30 and 50 pF.
     - Row ``model_fit_cpy`` and the fault on it (``fault_model_core``).
   * - CQ4
     - The kick on z grows with Cs over z's own capacitance, and the sf crossing is not
       among the three corners.
     - serious
     - The excursion bench runs codes 0, 2 and 7 with a share after a zero decision, in
       both configurations and at the crossings.
     - The excursion rows at every corner in both configurations; doc/crossings.md from
       the run of commit 64d9789 (z at least -107 mV, preamp outputs below AVDD at every
       crossing).
   * - CQ5
     - Starting the longest runs first with three ngspice runs a model corner puts 17 runs
       on 8 cores, so the power bench and the model corners could time out on a slower
       machine.
     - serious
     - The model bench's decks counted within the core configuration's share; each bench's
       minutes from its longest measured run in reference windows, times the window here
       and 2.4. With the mutual configuration the schematic one runs one ngspice run more
       than the cores (9 on 8), which the README's Run time states.
     - The clean-clone CI run with its run-time table (eacd8c3, 5358 s on 8 cores, no
       time-out); the basis beside each minutes value in the configurations.
   * - MM1
     - With y precharged to AVDD the reference packet (Cs + Cpy)(AVDD - Vx) leaks, and the
       loop locks at a density of one half for Cm from 1.88 to 2.25 pF at Crx 10 pF, so a
       10 % touch on 2.2 pF reads nothing.
     - serious
     - Leak-free loop: in mutual mode S1 takes y to the hold buffer's line (spice/modemux.sp)
       and S2 takes z to AVDD, so y and RX sit at the tracked V(x) in ph1 and z falls from
       AVDD in every ph2; the TX row rises in ph2 after a zero. The planted slip
       tests/faults/s1_on_avdd.patch wires S1 back to AVDD.
     - Rows ``mutual_touch_separation`` and ``mutual_crx_rejection`` (mutual bench at tt) and
       the fault on the first; the Cm range is on signoff/pending (``mutual_cm_range``).
   * - MM2
     - rst of every window closes S5, so each window restarts from Vx = 0 and the ramp
       enters the count (30, 28 and 24 at Crx 10, 20 and 50 pF).
     - serious
     - In mutual mode rst comes only at an RX column start. The counter discards cycle 0 and
       a settle of 48 cycles, then counts windows of M cycles back to back without rst.
     - Rows ``mutual_settle`` and ``mutual_crx_rejection``; the logic bench's mutual
       windows (row ``logic_bench``).
   * - MM3
     - The buffer must return the TX row's Cm AVDD (6.6 pC) and settle RX to 2 mV within
       ph1 into 50 pF, which a 200 uW budget cannot bias.
     - serious
     - rxhold is biased from ibias in mutual mode only, within a mutual power budget of
       400 uW at tt; self-mode power is unchanged.
     - Rows ``mutual_hold_10pf``, ``mutual_hold_50pf`` and ``mutual_power``; row ``power``
       for self mode.
   * - MM4
     - ph1 and clkc both fall two gates after clk, so RX could not rejoin x before the
       comparator resets, and a TX swing made while the selector is open stays on x and RX.
     - serious
     - In mutual mode the selector joins the electrode to x only while ph2b is low. The
       buffer tracks x in ph2 and holds in ph1, the hold switches close in ph1, and
       spice/latephase.sp raises ph1_late and ph2_late about 20 ns after their phases: the
       TX row and S4 (through ph2z) move in ph2 only once RX and y have joined x, and the
       row falls in ph1 only once the hold has closed.
     - Rows ``mutual_hold_10pf``, ``mutual_hold_50pf`` and ``mutual_touch_separation``; row
       ``txdrive_wrong_edges``.
   * - MM5
     - count, threshold and the ones register are 6 bits, so a saturated M = 64 window and
       every M = 128 or 256 window wrap.
     - serious
     - Count and threshold of 9 bits, saturating at 511; the window length from two pins.
       Self mode keeps its 33-cycle window and 32 counted decisions.
     - The logic bench with a saturated M = 256 window (rows ``logic_bench`` and
       ``logic_reset``); the flow rows.
   * - X1
     - The mode's blocks inside the channel made every self-mode window dearer: one table
       window at tt took 200 s against 139 s with the receive channel's changes alone, and
       the row drivers and the hold buffer would have doubled it.
     - serious
     - The hold buffer, late phases and row drivers sit in a new analog top (spice/taycap.sp)
       beside the receive channel, which the self-mode benches run; the whole top runs one
       self-mode window at tt.
     - Row ``whole_count_20pf``; doc/failures.md, section Mutual-mode blocks slowed every
       self-mode window.
   * - X2
     - A sharpener that recovered 1.56 uW of the ph2b NAND's crowbar current tripped at
       about 1.3 V, so ph2b fell before S4 held z and z fell to -131 mV at code 7.
     - minor
     - The sharpener was taken out; its high-threshold form fixed z but cost 10 % of every
       window's simulation time.
     - Rows ``z_undershoot`` in both configurations (-91 mV at code 7, tt, CI of eacd8c3).
   * - X3
     - With mode high from the first instant the operating point of the whole top failed in
       mutual mode, and the first hold buffer made a 45-cycle run cost over 13 minutes.
     - serious
     - A simpler follower buffer; the benches set mode 25 ns into the run.
     - The mutual rows; doc/failures.md, section Hold buffer.

Changes after review
--------------------

The phase generator's ph1 delay is a 75 fF MIM ramp discharged by a 1 uA copy of the
bench bias, so the phase generator takes the ibias net as an extra port. The comparator's
bias diode therefore feeds a third branch, which draws current only while the ramp falls.
