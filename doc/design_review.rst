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
       In the CI run of 2026-12-20 (commit 5702daa), the largest VCE is 1.166 V (fast) and the followers keep 0.359 V (slow).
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
     - ``drift_dc``: a sigma of 36.7 ppm/C over all 20 samples in the run of ``.ci/run`` of
       2026-12-21 (commit 5fd2072).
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
     - the logic testbench's boundary cases, which pass, and ``trim``: 1.0011, 1.0008 and
       0.9989 MHz at tt, slow and fast in the run of the ``trim`` bench of 2026-12-20
       (commit 5702daa)
   * - DR7
     - A crystal that stops in the first step leaves a trial code on the DAC and the clock 15% fast
       until the next search.
     - field fault
     - The held code is its own register, a watchdog clocked by CLK aborts the search when no XTAL
       edge arrives within 2 periods and restores it, and a second CAL restarts the search.
     - the logic testbench's stopped-crystal and repeated-CAL cases, which pass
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
     - The trim bench runs 180 us.
     - ``trim`` at the slow corner: DONE at 142.7 us, 136.7 us after CAL, within the 180 us run,
       in the run of ``.ci/run`` of 2026-12-21 (commit 5fd2072)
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
     - the logic testbench's power-down case, which passes
   * - R2
     - f_trimmed and drift bind on the extracted core, but the only configuration is of kind models
       and simulates the schematic, so a layout that fails LVS or adds drift would still pass.
     - sign-off gap
     - The drawn core gets a configuration of kind analog with DRC, LVS and the extracted netlist.
       Both rows stay open on the pending list until it runs.
     - not built yet (the drawn core), listed in ``signoff/pending``
   * - R3
     - DONE had no defined fall. Read as a level it is still high from the last search at the next
       wake-up, and the system can stop the crystal before the new search has started.
     - field fault
     - DONE is a level that falls within four XTAL cycles of CAL rising, stays low through the search
       and after an abort, and rises when a search completes. Wait for its next rising edge.
     - the logic testbench's two-search case, which passes
