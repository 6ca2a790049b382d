Design review
=============

The plan was reviewed before any design work. It was read against the specification, and concrete
cases were worked through its equations step by step. A second reading of the plan added the cases R1 to R3. Each case
below held for the plan as written, and the plan was fixed before the circuits were drawn. The last
column names the run that covers the case and its result, where that run exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the V_LO clamp following VREFL = 0.85 V down and three V_BE back up, the clamp's base
       needs 3.06 V at 3.0 V, -40 C, ss. The low threshold then follows VDDA and f falls to about
       0.71 MHz, beyond the reach of the trim.
     - blocks the design
     - The V_LO stack stands directly on VREFL, which sinks I0 from a buffered reference, and the
       references move to VREFH 1.10 V and VREFL 0.60 V, so the stack top is 2.79 V.
     - ``osc`` and ``trim`` at the slow corner, and the regeneration voltages that ``osc`` prints.
       In the CI run of 2026-12-20 (commit 5702daa), f is 0.900 MHz at the slow corner and the low emitter regenerates 15 mV
       below VREFL.
   * - DR2
     - A follower cascode with its bulk on VSS gains about 0.4 V of threshold from the body effect,
       so its source sits below the follower's emitter and the V_HI cell starves.
     - blocks the slow corner
     - The cascodes of FA, FB, T21 and T22 are sg13_hv NMOS in isolated p-wells with the bulk on the
       source, gated from a replica of the collector stack.
     - ``osc.vce_max_v`` at 3.6 V and the least VCE that ``osc`` prints at the slow corner.
       In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b), the largest VCE is 1.123 V at
       the fast corner and 1.158 V at ss, 3.6 V and 85 C, and the followers keep 0.352 V while
       conducting at the slow corner.
   * - DR3
     - The loop area products were taken per device. T13 of 8 over lambda devices of 2 with unit
       FA and QB gives 1 instead of 4.07, so EB regenerates 36 mV low, the drift is about
       265 ppm/C and f runs 7.8% high.
     - misses drift and f_untrimmed
     - Each ratio is the product over the whole loop, switching transistor and follower included,
       and the core netlist records each product, its error and its drift.
     - the regeneration voltages that ``osc`` prints, and ``drift`` at tt: 18.6 ppm/C in the
       CI run of 2026-12-20 (commit 5702daa).
   * - DR4
     - Sweeping one fold keeps the mismatch of the switching pair and the followers, which cancels
       only over a whole period, and gives a drift sigma of about 42 ppm/C.
     - misses drift_sigma
     - ``drift_dc`` drives a current across the emitters of each seed, finds both folds in one
       sweep at each temperature, reads both emitter sink currents, and takes f from
       I / (V_sw1 + V_sw2).
     - ``drift_dc``: a sigma of 35.5 ppm/C over all 20 samples on the extracted core in the run
       of ``.ci/run`` of 2026-12-21 (commit 4b87b2b).
   * - DR5
     - With the IREF pin at VDDA - 1.1 V, the bench's 10 MOhm draws a current that moves by
       0.1 uA/V, about 1%/V of f.
     - misses the supply stretch goal
     - An sg13_hv NMOS common-gate device gated from VREFH holds the pin near 0.4 V at any VDDA.
     - ``supply`` and ``drift``: 0.23 %/V in the CI run of 2026-12-20 (commit 5702daa).
   * - DR6
     - Sixteen rising edges enclose 15 periods (480 counts at 1 MHz), so a threshold of 512 settles
       at 0.9375 MHz, and even 16 periods with that threshold always land low.
     - misses f_trimmed
     - The count runs from a synchronised rising edge to the 16th after it, and a bit is kept on a
       count of 511 or more.
     - the logic unit testbench's boundary cases, which pass, and ``trim``: 1.0011, 1.0008 and
       0.9989 MHz at tt, slow and fast in the run of the ``trim`` bench of 2026-12-20
       (commit 5702daa)
   * - DR7
     - A crystal that stops in the first step leaves a trial code on the DAC and the clock 15% fast
       until the next search.
     - field fault
     - The held code is its own register, a watchdog clocked by CLK aborts the search when no XTAL
       edge arrives within 2 periods and restores it, and a second CAL restarts the search.
     - the logic unit testbench's stopped-crystal and repeated-CAL cases, which pass
   * - DR8
     - With cap_cmim at bcs the untrimmed f reaches 1.150 MHz at the fast corner, and code 127 gave
       only +25.2% against at least +25%.
     - margin
     - C is sized for 0.99 MHz at typical, and the DAC has a fixed part of 0.733 I0 with steps of
       I0/240 (-26.7% to +26.3%).
     - ``osc`` at the fast corner, ``dac.span_low_pct`` and ``dac.span_high_pct``: 1.106 MHz,
       -26.6% and +26.2% at the fast corner in the CI run of 2026-12-20 (commit 5702daa).
   * - DR9
     - A mirror error drifts at about 2500 ppm/C of itself, and at Vov 0.2 V a stage reaches 1% and
       about 25 ppm/C of drift sigma.
     - misses drift_sigma
     - The mirrors of the I0 chain run at Vov of at least 0.4 V with W L of at least 200 um2.
     - ``drift_dc`` (see DR4)
   * - DR10
     - At 0.85 MHz the search takes 139 us after CAL, which leaves under 6 us to measure in 150 us.
     - margin
     - The trim bench runs 160 us, which leaves 16 us after DONE at the slow corner.
     - ``trim`` at the slow corner: DONE at 143.7 us, 137.7 us after CAL, within the 160 us run,
       in the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b)
   * - DR11
     - A whole sign-off run with planted faults could pass 30 minutes if the benches ran one after
       another.
     - margin
     - signoff runs the benches and corners side by side, and the README records the wall time of
       the CI run.
     - the CI run of 2026-12-20 (commit 5702daa): 45 minutes with the trim runs stopped at 40.
       The run of ``.ci/run`` of 2026-12-21 (commit 5fd2072) took 28 minutes with every trim run
       finished, before any planted fault. The README records both.
   * - R1
     - A power-down during a count stops CLK, so the window stays open and the CLK-clocked watchdog
       cannot act while XTAL counts on. Bit 6 is then kept on a count of over 3000, and a wrong code
       becomes the held code with DONE high.
     - field fault
     - EN reaches trim_ctrl. EN low aborts any search at once and restores the held code without
       raising DONE.
     - the logic unit testbench's power-down case, which passes
   * - R2
     - f_trimmed and drift bind on the extracted core, but the only configuration is of kind models
       and simulates the schematic, so a layout that fails LVS or adds drift would still pass.
     - sign-off gap
     - The drawn core gets a configuration of kind analog with DRC, LVS and the extracted netlist.
       Both rows stay open on the pending list until it runs.
     - ``signoff/mvib_core.toml`` and the ``layout`` key of the core in ``signoff/derelax.toml``.
       signoff's LVS cannot read the core's isolated wells, so that item stays open with a reason
       that names the tool, and ``make lvs`` with the kit's deck stands in.
   * - R3
     - DONE had no defined fall. Read as a level it is still high from the last search at the next
       wake-up, and the system can stop the crystal before the new search has started.
     - field fault
     - DONE is a level that falls within four XTAL cycles of CAL rising, stays low through the search
       and after an abort, and rises when a search completes. Wait for its next rising edge.
     - the logic unit testbench's two-search case, which passes

Review of the first cut
-----------------------

The netlists, benches, logic and documents of the first cut were read again, the whole CI run was
repeated on a clean clone, and short runs were added where a figure needed a second look. The
cases RV1 to RV9 below came from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - ``trim`` took 37 to 40 minutes of one core at each corner, so its bench carried a 150-minute
       limit and CI took about an hour. The extracted core and the planted faults add to it.
     - blocks CI
     - ngspice cuts ``trtol`` to 1 in any deck with XSPICE devices, so ``trim`` ran seven times
       tighter than every other bench. The bench sets ``xtrtol=7`` and ends at 160 us. The crystal
       was not the cost: its events cut no analog step.
     - ``trim`` at every corner with no ``minutes`` key. At tt from the same netlists the search
       took 12.1 minutes against 24.8, found the same code 66, and gave 1.001461 against
       1.001099 MHz (0.036%), in scratch runs of 2026-12-21. In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b) the three searches gave 0.9992, 1.0001 and 1.0024 MHz (codes 68, 92 and 45) at tt, slow and fast on the extracted core. On the re-centred core, in the run of ``.ci/run`` of 2026-12-21 (commit 5b81cea), they gave 1.0005, 1.0037 and 1.0001 MHz (codes 66, 91 and 42) in 19.2 to 19.3 minutes each. One inverter now drives CLK and the search stops 13 us after DONE, which took 17.5% of the accepted time points and 19.0% of the Newton iterations off the search at tt with the same codes (scratch runs of 2026-12-21, design notes, "Time points of the CLK edges"). The third that a later review asked for was not reached in three attempts, and that figure stands on the pending list.
   * - RV2
     - ``drift`` took its periods from the 4th CLK edge, while the first periods after start-up
       ran up to 450 ppm long, and one period moved by 400 ppm between reltol 1e-4 and 1e-5.
     - could fake or hide drift
     - The window holds the ten periods from the first rising edge after 9 us of a 22 us run, and
       the post script refuses a window whose period moves by 20 ppm or more, taken from a
       quadratic fit of the window's 11 edges. The bench runs with a 2 ns print step and a 10 ns
       maximum step, under which the simulator's 10 ps period hops alternate instead of running
       one way (design notes, "Period hops in the drift window").
     - ``drift`` at tt on the first extracted core (scratch runs of 2026-12-21): 6.96 ppm/C with the
       sign-off settings and 8.05 ppm/C with reltol 1e-5 and a 10 ns maximum step (1.09 ppm/C apart, against 3 allowed). The
       window's period moved by at most 5.9 ppm. In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b) ``drift`` gave 23.6, 15.3 and 28.2 ppm/C at tt, slow and fast, and the window moved by at most 18.4 ppm (slow, 10 C). With the edge fit and the finer steps, the run of ``.ci/run`` of 2026-12-21 (commit 5b81cea) moved it by 5.3, 6.6 and 3.0 ppm at most at tt, slow and fast.
   * - RV3
     - The least VCE of the clamps, -0.29 V at the slow corner, fell in the half period when they
       are off, so it did not show whether a clamp saturates while it conducts.
     - hides saturation
     - ``osc`` prints the least VCE of each follower and clamp over the samples where it carries
       at least half its largest collector current (``vce_on_min_v`` and one figure a device). At
       the slow corner and 3.0 V a conducting clamp's base-collector junction is forward-biased by
       about 0.57 V against 0.76 V across its base-emitter junction, a factor of e^-9.5 in the
       forward current (DC fold sweeps, scratch, 2026-12-21), so it does not saturate.
     - ``osc`` at every corner. At the slow corner and 3.0 V the clamps conduct with 0.157 V
       (0.30 V at 3.6 V) and the followers with 0.359 V (scratch run of 2026-12-21, schematic
       core). In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b) the least conducting VCE of the followers and clamps is 0.43 and 0.34 V at tt, 0.42 and 0.44 V at fast, and 0.35 and 0.144 V at the slow corner.
   * - RV4
     - The V_LO stack top sits 150 mV under VDDA at the slow corner, so its PMOS source is in
       triode and its current follows VDDA.
     - supply sensitivity at slow unknown
     - The 1 um source lost 2.5% of its current at 0.15 V and regained it at 3.6 V, a
       short-channel effect that a wider device at the same length keeps. The stack has its own
       line, an I0 mirror into a 100/4 um PMOS diode copied by a 100/4 um source, which moves by
       0.9% over the supply range there.
     - ``supply`` at the slow corner, outside CI, on the extracted core (scratch runs of
       2026-12-21): 0.430 %/V before and 0.054 %/V after, and 0.0066 %/V at tt.
   * - RV5
     - ``pd`` averaged 8 to 10 us after EN fell and gave 18.4 nA, against 5.5 nA from an operating
       point in power-down.
     - misreads leakage
     - The cell tail line NT and the core nodes float when EN falls, and NT's mirrors draw a
       current that falls as 1/t. ``pd`` runs 20 ms and averages from 10 to 20 ms, and prints the
       change between the halves of that window.
     - ``pd`` at every corner. In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b): 2.66, 2.00 and 6.81 nA at 85 C at tt, slow and fast, flat within 0.3% over the window.
   * - RV6
     - ``netlist/trim_dac.sp`` was written by a script, while every other block is a hand-written
       netlist.
     - against the specification
     - A hand-written netlist with a unit subcircuit instanced once a unit, so that each unit
       draws its own mismatch. The generator and its test are gone.
     - ``dac`` at every corner and over 20 samples gave the same currents at every code as the
       generated netlist (largest difference 0 A, scratch runs of 2026-12-21). In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b) the DAC is monotonic at every corner and in every sample.
   * - RV7
     - The loop products 3.00 and 4.50 cancel a switching-delay residue that depends on the loop
       nodes' capacitance, which extraction moves.
     - risk to drift
     - The loop nodes were kept short in the layout (XA 36.5 and XB 34.1 fF). On the first
       extracted core the offsets left 7.0, 10.1 and 12.1 ppm/C at tt, slow and fast. The stack
       top's own line then took away a term that rose with temperature, and product 3.00 left
       23.6, 15.3 and 28.2 ppm/C with f falling as temperature rises. One unit less in T13 and
       T18 (product 2.50, the V_HI array redrawn with the lone units at each other's mirror
       points) leaves f rising, by 9.8, 18.1 and 5.6 ppm/C. The netlist records both products'
       figures beside the devices, and the design notes the finer product 2.67 that was not
       drawn.
     - ``drift`` at every corner on the extracted core: 23.6, 15.3 and 28.2 ppm/C with product 3.00 in the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b); 9.8, 18.1 and 5.6 ppm/C with product 2.50 in the run of ``.ci/run`` of 2026-12-21 (commit 5b81cea), where the window moved by 6.6 ppm at most and ``drift_dc`` gave a sigma of 31.4 ppm/C over all 20 samples.
   * - RV8
     - A document implied that a person reviewed the plan.
     - wording
     - The text says what was done.
     - reading ``doc/design_review.rst``
   * - RV9
     - The whole circuit's operating point needed stepping, and at some temperatures gmin
       stepping, source stepping and the transient operating point all failed.
     - aborts runs
     - The operating point is solved with the core at its balance point, where the output
       comparator's hysteresis window held two DC states. The window now lies above zero. Plain
       Newton still fails on any sg13_hv_nmos source follower with its bulk on VSS, which the
       circuit needs, so every point converges through dynamic gmin stepping, ngspice's first
       fallback, and none directly.
     - ``make opsweep`` on 2026-12-21: all 78 points of -40 to 85 C in 5 C steps at tt, slow and
       fast converged by dynamic gmin stepping alone, on the first drawn core and again on the
       re-centred one (commit 5b81cea). ``drift_dc`` over 20 samples. In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b) all 20 samples of ``drift_dc`` gave a value, sigma 35.5 ppm/C.

Review of the built specification
---------------------------------

The netlists, benches, logic, model, layout script and documents of the signed-off design were
read again, the whole CI run was repeated on a clean clone with an empty HOME, and short runs
were added where a figure needed a second look. The cases RV10 to RV21 below came from that
review. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV10
     - ``startup`` enabled after 3 us of power-down, while a sleep clock is enabled after
       milliseconds. Over 2 ms of power-down the unheld lines drifted (XA and XB from 1.74 to
       1.05 V, LTOP from 2.09 to 1.29 V), and enabled after 2 ms at tt the run stopped with
       'timestep too small' at the replica diode XDR2, 2.26 us after EN.
     - field case untested, aborts runs
     - pd_switch grounds GQ and GP in power-down, and four small substrate NMOS inside the core
       ground the isolated-well sources CFA, CFB, C21 and C22, so no new wire reaches a loop
       node. ``startup`` holds EN low for 1.05 ms with long steps and takes steps of at most
       20 ns from EN on. The abort came from the bench: its steps grew to 87 ns along the first
       capacitor ramp, and the regeneration at its end fell inside one step (design notes,
       "Start-up after a long power-down").
     - ``startup`` at every corner from 1.05 ms of power-down in the run of ``.ci/run`` of
       2026-12-21 (commit b50fab8): 3.00, 3.17 and 2.82 us at tt, slow and fast. The circuit
       before the clamps, enabled after 2 ms with steps held to 20 ns, settled in about 3.4 us
       (scratch run of 2026-12-21).
   * - RV11
     - In power-down at 3.6 V GQ stayed up and the followers and clamps reached a VCE of 1.37 to
       1.39 V at tt and 1.75 V at slow, above the 1.2 V that the specification allows at 3.6 V.
     - against the specification
     - The same clamps. ``pd`` prints the largest npn13G2 VCE at the end of its 20 ms run, and
       two rows of the project's own hold it at or below 1.2 V at 3.6 V at every corner and at
       ss, 3.6 V and 85 C.
     - ``pd`` in the clean-clone run of ``.ci/run`` of commit dbd37ab (2026-12-22): largest
       power-down VCE at 3.6 V of 13.2, 25.7 and 126.6 mV at tt, slow and fast, and 51.1 mV at
       ss, 3.6 V and 85 C. The figures first given here (13.9, 50.0 and 8.0 mV) came from a deck
       whose compose list read negative values as subtractions, so they were not the largest
       VCE; the row's bound was never near (design notes, "Negative values in a compose list").
   * - RV12
     - CAL raised before EN fell into the search's reset and was lost, while it still cleared
       DONE, so a host that waits for DONE hung.
     - field fault
     - A CAL that is high when the search is first released after EN or RST_N rises counts as a
       rising edge, and a CAL edge while the search is held in reset is kept until the release.
       The datasheet gives the wake-up sequence.
     - The logic unit testbench's cases of CAL before EN, CAL with EN, a CAL pulse while EN is
       low, CAL across the release of RST_N and CAL held through an abort: 36 passed, 0 failed.
       The former logic fails three of them.
   * - RV13
     - The logic bench read model parameters that a change to the DAC or the core would leave
       stale, and would still pass.
     - sign-off gap
     - Each parameter file carries the sha256 digest of the sources that the model bench
       simulated (netlists, layout scripts and the model's decks). ``make model-params``
       refuses a run of another tree, and the logic bench stops with a message that names the
       command when the digest differs from the tree's.
     - ``tests/test_digest.py``, and the logic bench with one byte added to a netlist, which
       stopped as it must (scratch run of 2026-12-21). ``make logic-search`` with the regenerated parameters: 120 cases, largest code error 1.
   * - RV14
     - XTAL reached the logic as an ideal digital clock, while the specification asks for the
       crystal clock through a real source impedance, and the waiver stood only in a deck
       comment.
     - against the specification
     - Not fixed. An analog crystal node behind 1 kOhm and a logic input's 3 fF took 2.2 to 3
       times the time points of the first 26 us of the search, so a whole search would take 45
       minutes to an hour of one core and not fit the run limit. The deviation is written in
       the README, the datasheet and the pending list with its cost.
     - Scratch copies of the first 26 us of ``trim`` at tt (2026-12-21): 51,211 against 12,311
       accepted points with a pulse source, 27,475 against 10,884 with a sine.
   * - RV15
     - The DC-against-transient drift check had run on an earlier core, with box figures that
       fold samples near zero.
     - sign-off gap
     - Both posts print a signed least-squares slope, and ``make drift-dc-check`` compares the
       slopes of the same eight samples.
     - ``make drift-dc-check``'s commands on commit 6ae3b9a (2026-12-21): over the same eight
       samples the signed slopes give a sigma of 20.3 ppm/C from the transients and 23.1 ppm/C
       from DC, with a difference of -184.3 +- 3.6 ppm/C (correlation 1.00); the table is in the
       design notes ("DC drift against transient drift"). The post's slopes have tests with a
       known answer, a sign flip, both orders and a garbled input.
   * - RV16
     - The reset test could not fail for an unreset state register, because Icarus takes the
       default branch of ``case (x)`` and the outputs were watched for 10 us only.
     - sign-off gap
     - The test checks 22 registers of trim_ctrl for unknowns at time zero, in reset, at the
       release and at every clock edge after it, and holds the outputs for 250 us.
     - Scratch copies without the reset of ``state``, ``bit_index``, ``periods``,
       ``window_count`` or ``searching`` all failed it (2026-12-21).
   * - RV17
     - The model was compared with the transistors only at its own calibration points.
     - sign-off gap
     - Two interior points: code 32 at -5 C and 3.45 V, and code 96 at 55 C and 3.15 V.
     - The model bench at every corner (``signoff sim signoff/derelax.toml model``, 2026-12-21,
       the run that made the committed parameters): largest error 0.28 to 0.34%, and at the
       interior points within 0.18%.
   * - RV18
     - The bias bank's m=60 and m=30 copies drew one mismatch each, while the kit's W and L
       draws do not shrink with m, and a comment gave twice the device's area.
     - matching
     - Each copy was made 60 or 30 separate units equal to the DAC's, and the comment is
       corrected. Each copy is now one pair of 60 or 30 fingers of the DAC's unit, whose W is
       drawn on the whole width (design notes, "Parallel units as fingers").
     - ``dac`` at tt over 20 samples (scratch run of 2026-12-21): span -26.63% and +26.22%,
       monotonic in every sample; with fingers (2026-12-23, commit b125b32) span sigma 0.057 and
       0.062 points against 0.063 and 0.079, monotonic in every sample. In the run of
       ``.ci/run`` of 2026-12-21 (commit b50fab8) all
       20 samples of ``drift_dc`` gave a value, with a sample sigma of 20.2 ppm/C against 31.4
       in the sign-off run of commit ec0134a.
   * - RV19
     - The V_LO stack sat about 4.5 rows from the pair, so a linear gradient moved both low
       thresholds the same way.
     - matching
     - The stack stays one stack, and its two rows stand on both sides of the pair cascodes' row,
       each the other's point mirror, with the centroids of D1, T21 and T22 on the pair's.
     - ``make lvs`` matches. In the run of ``.ci/run`` of 2026-12-21 (commit b50fab8) ``drift``
       on the extracted core gave 9.0, 17.6 and 5.2 ppm/C at tt, slow and fast (9.8, 18.1 and
       5.6 with the stack in rows 1 and 2), so the offsets stay as they are.
   * - RV20
     - The drift compensation leans on a switching delay that wiring and the passives move, and
       drift had not been run at the crossings.
     - risk to drift
     - ``make drift-crossings`` runs ``drift`` at ss with bcs passives and 3.0 V, and at ff with
       3.0 V. The second range's levers belong to that range's work.
     - ``make drift-crossings`` on commit a81509f (2026-12-21, one run at a time): 4.82 ppm/C
       (signed slope +4.09) at slow_cold_bcs and 6.95 ppm/C (+5.21) at fast_hot_low, every
       window settled to within 7.7 ppm. The table is in the Crossings page, section "Drift at two crossings".
   * - RV21
     - ``drift`` over a finer temperature grid at the slow corner stopped at 47.5 C with
       'timestep too small' at VREFH.
     - aborts runs
     - The reference pins had 1 kOhm and no capacitance, so they followed the cells' current
       steps at each regeneration, and a long step into the onset of one failed to converge.
       The bench now gives each pin 10 pF of decoupling behind its 1 kOhm, which lowers f by
       about 110 ppm at tt in every bench. ``make drift-grid`` runs the 5 C grid at each corner.
       pd_switch grounds the tail line NT in power-down, ahead of the cascode gate line GP.
     - ``make drift-grid`` (reltol 2e-5, 5 ns steps) on commit 7cb3a0d (2026-12-22): all 78
       temperatures at tt, slow and fast, every window settled to within 7.5 ppm; box 8.96,
       15.86 and 4.93 ppm/C over the grid against 8.72, 15.86 and 4.88 from the bench's six
       temperatures in the same runs. The tight runs had first stopped at nine temperatures
       soon after EN fell: the tail line NT had no power-down clamp, so the tails drove the
       replica's collector into saturation once GP cut its cascode; pd_switch now grounds NT.
       At the sign-off tolerance (grid of commit 6ae3b9a) period hops moved the fast corner's
       windows at -30 and -25 C by 55 and 47 ppm (design notes, "Drift over a finer grid").
   * - RV22
     - Around the model the search landed one code above the best code in 56 of 300 seeded
       cases and one below in 2, so the trimmed frequency sat high by most of a step.
     - bias of the trim
     - Both edges of the count's window are taken on rising XTAL edges, so the count averages
       the true window, and a count of 511 or more kept a bit already at 510.5 counts. The
       window now opens on a copy of its first edge taken on the falling XTAL edge, which puts
       the decision at 511 counts. Half a step is 1.46 counts at code 0 and 0.85 at code 127,
       because the DAC adds steps of I0/240 to a fixed part, so trials below code 28 count
       from the rising-edge copy, which decides at 510.5.
     - The logic bench prints the cases one code above and one below the best code. Around a
       stand-in of the model (range 2 as range 1 over four), 300 cases landed 17 above and 21
       below, against 45 and 3 with the old count. With the model's parameters of commit
       7b530f3, ``make logic-search`` gave 120 cases, 7 above and 7 below (2026-12-22).

Review of the plan beyond the specification
-------------------------------------------

The plan's section for the work beyond the specification (second range, power-down state,
drawn blocks) was read against the specification and the built design, looking for faults in
ordinary operation, at limits and at mode changes, and against the budgets. The cases DR12 to
DR16 below came from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - A 10/0.45 um NMOS pair alone in series with C2 is about 1 kOhm at 3.0 V and 0.5 kOhm at
       3.6 V, which gives about 0.55 %/V of supply sensitivity in range 2, and making it small
       by width puts over 100 fF on each emitter.
     - misses range-2 supply sensitivity
     - hv transmission gates (NMOS 10/0.45 um and PMOS 20/0.45 um, two fingers, the emitter on
       the middle strip), about 240 and 180 Ohm at 3.0 and 3.6 V, recorded beside the devices
       with their junction load in range 1; the row range2_supply.
     - range2_supply: 0.0961 %/V at tt in the clean-clone run of ``.ci/run`` on commit 55d2610
       (2026-12-23). In range 1 the off gates add about 2.1 ppm/C to the drift at tt
       (design notes, "Range 1's drift with the range-2 gates"), on the pending list.
   * - DR13
     - Clamping the core's collector lines from pd_switch would load the loop nodes through
       wires that no bench extracts; about 10 to 15 fF a node moves the drift by about
       -25 ppm/C.
     - risk to drift
     - GQ and GP go to VSS in power-down, and four small clamps inside the core ground the
       isolated-well sources CFA, CFB, C21 and C22. The 1 ms start-up runs at every corner.
     - In the clean-clone run of ``.ci/run`` on commit 55d2610 (2026-12-23): vce_powerdown
       13.2, 25.7 and 86.8 mV at tt, slow and fast, vce_powerdown_slow_hot 20.8 mV, and
       startup from 1.05 ms of power-down 2.50, 2.62 and 3.29 us.
   * - DR14
     - One DONE for two codes: after a range-1 search a RANGE change left DONE high over an
       untrimmed code; RANGE and CAL written together reach the logic one XTAL cycle apart in
       either order; a RANGE synchronised by XTAL would leave the DAC on the other range's code
       while the crystal is off.
     - wrong code or DONE
     - trim_ctrl holds a code and a done bit for each range, chooses both from RANGE
       combinationally, reads the range when the settle wait ends and aborts the search at once
       when RANGE changes after it.
     - logic_range (range checks of the logic bench) 0 and logic_code_error 1 in the clean-clone
       run of ``.ci/run`` on commit 55d2610 (2026-12-23); the unit testbench covers RANGE with
       the crystal stopped and with EN low.
   * - DR15
     - The V_LO stack cannot be split into mirrored halves within 16 units; the split gives 4.0
       and about +20 ppm/C at every corner.
     - misses drift
     - One shared stack in common-centroid order about the pair's centre row. In range 2, D1
       switches from 4 to 6 units (6.75, the cell's 16 units).
     - ``make lvs`` matches the drawn core with the switched units (82 devices); range2_drift
       1.50 ppm/C at tt in the clean-clone run of ``.ci/run`` on commit 55d2610 (2026-12-23).
   * - DR16
     - Range 2 at every corner does not fit the 30-minute run: its drift, search, mid-code
       frequency, RANGE edge and model points at three corners add about 80 core-minutes.
     - margin
     - CI runs range 2's mid-code frequency at every corner, and its drift (four temperatures),
       search, supply sensitivity and RANGE edge at typical. ``make range2-corners`` runs its
       drift and search at slow and fast, and the design notes record them.
     - The clean-clone run of ``.ci/run`` on commit 55d2610 (2026-12-23): ``make test`` in
       4,894 s, the longest run a range-1 search at fast (19.5 minutes), range 2's search at tt
       6.5 minutes. ``make range2-corners`` in the design notes, section "Second range" ("Range
       2 at slow and fast"): drift and search at slow and fast, the search at fast with 20 ns
       steps after 40 ns stopped at XDR2.
   * - DR17
     - No power-up order was given: EN high during a 1 us supply ramp, or VDDA before VDDD,
       takes npn13G2 VCE above 1.2 V.
     - overstress
     - Datasheet: EN low during power-up, VDDD not after VDDA.
     - Power-up runs outside CI; no bench.
