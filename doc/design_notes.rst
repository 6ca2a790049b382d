Design notes
============

Each note is a failure met while the first cut was built, with its cause and its fix.
The runs named are scratch simulations of the block alone unless a bench is named.

Core
----

Switching-delay drift
   The first core, with its loop area products near 4.07 and 6.47, drifted by -195 ppm/C.
   Regeneration completes 12 to 15 ns after the loop gain reaches one, and in that time the
   emitter ramp overshoots the threshold by 20 to 37 mV, more at high temperature. Cutting the
   capacitance on the loop nodes (unit npn13G2 of Nx 4 instead of 8, smaller PMOS sources and
   tails) brought it to about -118 ppm/C. The pair cascode source was the most sensitive node,
   where 100 fF moved f by -3.7%. Deliberate offsets in both loops (products 3.00 and 4.50,
   recorded beside the devices) then brought the drift to +11 ppm/C at tt with I0 held fixed.
   The V_HI product is 2.50 since the drawn core was re-centred (see "Re-centred V_HI offset").

Pair cascode voltage
   QA reached a VCE of 1.23 V at -40 C while its cascode shared the gate line GQ of the follower
   and clamp cascodes. The pair, T13, T18 and the replica cascodes moved to their own line GP,
   taken from a bulk-on-source replica diode stacked on RQ.

Time step too small at QA
   The transient stopped at the switching pair with the HBT thermal node on, and again with a
   0.5 um pair cascode. Every npn13G2 has selft=0 (each dissipates under 10 uW), and the
   cascode is 1 um long.

PMOS source ratio
   Shrinking the XA and XB sources without the PM diode made them I0/4, so f rose to 1.22 MHz
   and EB regenerated at 0.96 V. Every PMOS source on PM now has the diode's W/L.

Simulator tolerance
   With ngspice's default charge tolerance, f moved by 0.25% with the time step, more than the
   drift being measured. Every bench runs with ``chgtol=1e-16``, ``reltol=1e-4`` and gear
   integration. Looser settings stopped the full circuit with 'timestep too small' at QA.

Node name LT
   ngspice reads ``lt`` as an operator in control expressions, which broke ``print`` and
   ``wrdata``. The stack top is LTOP.

Start-up from the balance point
   With EN high at the operating point, the full circuit at the slow corner stayed at its
   balance point for the whole 24 us of the ``osc`` bench, because the netlist was exactly
   symmetric and a simulation has no noise. On the schematic XB carried 2 fF more wire load
   than XA, so the power-up transient was asymmetric. The extracted core has its own
   asymmetry (38.1 fF of wiring on XA against 35.8 fF on XB), which starts it as well. Every
   oscillating bench takes its operating point running, powers down at 50 ns and starts from
   an EN edge.

Drift sigma of the V_LO cell
   With the project's fixed seeds 1 to 20, ``drift_dc`` on the first extracted core gave a drift
   sigma of 41.3 ppm/C, over the 40 allowed, and seeds 10000001 to 10000020 gave 22.0 ppm/C.
   Pooled over the 40 samples the sigma is 33.1 ppm/C, and a sigma over 20 samples spreads from
   about 24 to 41 around that, so every change of netlist order redraws the figure. Runs with
   the mismatch of one device group alone (scratch, 2026-12-21) gave 21.4 ppm/C for the V_HI
   cells, 20.0 for the V_LO cell, 5.5 for the MOS of core_bias and 4.8 for the DAC and bias
   bank. The pair and followers gave 0.06, because their errors cancel between the two
   thresholds of a period. The V_LO stack enters both thresholds with the same sign, and the
   clamps were single units, so the V_LO cell carried the largest share. Within the 16 units a
   cell, the clamps now have two units each and the stack 4, 3 and 3 (loop product 4.50 as
   before), which the same analysis estimates at 29.5 ppm/C. Another split of the V_HI cell's
   16 units at product 3.00 was estimated to buy only 2%, so that cell stays.

Drift after the stack-top line
   On the first extracted core the offsets left 7.0, 10.1 and 12.1 ppm/C at tt, slow and fast.
   The old 1 um stack-top source gained current as LTOP fell with rising temperature, which
   raised f at the hot end, and its own long-channel line (see "Stack top source in the cold")
   took that term away. With it, the two clamp units and the 4, 3, 3 stack, ``drift`` gave
   23.6, 15.3 and 28.2 ppm/C, with f falling as temperature rises at every corner (run of
   ``.ci/run`` of 2026-12-21, commit 4b87b2b). The offsets undershot.

Re-centred V_HI offset
   One unit less in T13 and T18 takes the V_HI loop product from 3.00 to 2.50, which was
   estimated to add about 30 ppm/C. The V_HI array keeps its 4 by 6 grid: the fifth unit of
   each cell stands alone in an outer V_HI row at the other cell's mirror point, beside a
   dummy, so that a linear gradient moves the two thresholds in opposite directions and leaves
   their sum. LVS matches (61 devices) and the loop-node wiring is unchanged (XA 36.5 and XB
   34.1 fF). ``drift`` now gives 9.8, 18.1 and 5.6 ppm/C at tt, slow and fast, with f rising
   as temperature rises (run of ``.ci/run`` of 2026-12-21, commit 5b81cea; scratch runs before
   it gave 10.1 at tt from the older window settings and the same figures at slow and fast),
   so the offset overshoots slightly the other way and the largest figure falls from 28.2 to
   18.1 ppm/C. Scaling the change between
   the two cores by the log of the product puts the centre near 2.67 (tt 2.5 and slow
   6.3 ppm/C). That product needs eight T13 units over 3, 2 and 2, 15 units a cell and a
   third unit on XA, whose capacitance sets the switching delay, so it was not drawn.
   ``drift_dc`` over the 20 samples gave a sigma of 31.4 ppm/C against 35.5 before (the same
   run; the netlist's device order changed, so every sample drew anew).

Isolated-well sources in power-down
   In power-down nothing held GQ, and the isolated-well cascode sources CFA, CFB, C21 and C22
   rose with their tubs on VDDA. ``pd`` at 3.6 V and 85 C (2026-12-21, commit 2bb7a9c, with the
   VCE print of the present deck) gave the followers a settled VCE of 1.39 V at tt, 1.76 V at
   slow and 0.98 V at fast, and the clamps T21 and T22 1.37, 1.75 and 0.90 V. pd_switch now
   grounds GQ and GP, and four 0.6/1 um substrate NMOS in the core, gated by ENAB, ground the
   four sources. Every follower and clamp then keeps its collector at or below its emitter. No
   new wire reaches a loop node. The clamps carry only leakage, and each drain adds under 1 fF
   to its cascode source (junction and overlap). The same bench then gave a settled VCE of at
   most 0.050 V at every corner at 3.6 V and 0.020 V at slow, 3.6 V and 85 C, and 2.75, 2.02 and
   6.87 nA in power-down at 85 C at tt, slow and fast (1.96 nA at slow and 6.84 nA at fast in
   the sign-off run of commit ec0134a). In ``osc`` at tt f moved from 0.99215 to 0.99213 MHz and
   the enabled current stayed 94.73 uA (runs of ``signoff sim`` of 2026-12-21 on commit 2bb7a9c
   and on the clamps alone, commit cd6ef4c). ``drift`` at tt moved from 9.8245 to 9.8252 ppm/C
   in the same pair of runs.

Drawn core
----------

The core is drawn by ``layout/mvib_core.py`` with the kit's PCells, checked by the kit's
KLayout LVS deck (``make lvs``) and extracted by ``make extract``. Thermal gradients across the
die lie outside what the extraction shows. The extracted netlist carries every device at one
temperature, so a gradient between the V_HI cells, the V_LO stack and the pair adds drift that
no figure here includes.

Loop-node wiring
   The first placement put the loop nodes on long lines at the array edges, and Magic gave 77
   and 87 fF on XA and XB (10 and 12 fF estimated on the schematic) and 60 and 70 fF on EA and
   EB. The switching delay sets the drift compensation, so the pair, the followers, the clamps
   and the V_HI rows that hold T10A and T15B were placed around the pair cascodes, with the capacitor
   beside the pair. XA and XB then carried 30.9 and 32.7 fF, EA and EB 18.2 and 16.4 fF besides
   the capacitor's own plate capacitance. On the extracted core f at tt fell by 0.94% in
   ``osc`` and the drift at tt fell from 18.6 to 7.0 ppm/C (scratch runs of 2026-12-21), because
   the longer switching delay takes up part of the deliberate offset. With two clamp units and
   the 4, 3, 3 stack (see "Drift sigma of the V_LO cell") XA and XB carried 36.5 and 34.1 fF,
   and with the V_LO stack about the pair 38.1 and 35.8 fF (see "V_LO stack about the pair").

Isolated wells in LVS and extraction
   signoff's LVS does not read the isolbox of the schematic, and Magic cannot extract an
   isolated well, so the four isolated-well cascodes fail both. The project's own check stands
   in. ``layout/lvs.py`` runs the kit's KLayout deck against a copy of the schematic written in
   the deck's element letters (the deck keeps X calls to kit subcircuits as unknown
   subcircuits and read no devices from the first copy). The isolbox PCell covers its
   contacted ring with the Recog diode layer, which the deck's ntap derivation leaves out, so
   the tub landed on a net of its own. The runner adds three lines to a copy of the deck that
   tie the ring's n+ to the tub. ``layout/extract.py`` takes the devices from that extraction
   and the wiring capacitance from Magic (294 capacitors and 984 fF), and signoff simulates the
   result through the configuration's ``extracted`` key. Magic lists the capacitors in a
   different order from one run to the next, which reorders the circuit matrix, so the script
   sorts them and the netlist repeats exactly.

V_LO stack about the pair
   The V_LO stack and its clamps stood in two adjacent rows about 4.5 rows below the pair, so a
   linear gradient moved both low thresholds the same way, about 400 ppm of f per K/mm. The
   stack cannot be split into two without more than 16 units, so it stays one stack, and its two
   rows now stand outside the V_HI rows, one on each side of the pair cascodes' row, each the
   other's point mirror. D1, T21 and T22 then have their centroids on the pair's, and the lone
   units of D2 and D3 sit on the axis column 81 um below and above it, which cancels in the
   stack voltage. The clamps' emitters now reach XA and XB from both ends of the array. The
   extraction gave XA 38.1 and XB 35.8 fF (36.5 and 34.1 before), EA 27.2 and EB 36.7 fF (27.0
   and 36.4), OUTP 17.9, OUTN 18.5, CA 12.6 and CB 14.1 fF (unchanged), and 334 capacitors and
   1,116 fF of wiring in all, with the four power-down clamps in their own row below the
   isolated wells. On that core ``drift`` gave 8.82, 17.36 and 4.83 ppm/C at tt, slow and fast
   (9.82, 18.10 and 5.63 before), with f rising with temperature at tt and slow and up to 60 C
   at fast, and ``osc`` gave 0.99169 MHz at tt (0.99213 MHz with the clamps alone), 0.90135 MHz
   at slow and 1.1006 MHz at fast. The offsets stay as they are (runs of ``signoff sim`` of
   2026-12-21, commit 03c404c). Gradients are still outside every simulated figure. The
   switched D1 units of the second range now stand beside the axis, and the lone D2 and D3
   units moved to the ends of the two rows, still each at the other's mirror point.

Second range
------------

RANGE selects C2, about three times C, in parallel with C through hv transmission gates, and
switches one more unit into each V_HI cell's top device and two more into D1. The range line
reaches the core straight from its level shifter, so that it acts while the crystal is off.

Switching delay against C, I0 and temperature
   The delay t_d is taken as what the ramps between the DC switching thresholds leave of the
   period, a quarter for each regeneration: t_d = (T - 2 C_eff (V_H - V_L) / I0) / 4, with C_eff
   from the running core's ramp rate and the thresholds from the fold sweeps at mid-code.
   On the drawn core at tt (``model_core`` runs of 2026-12-22 on commits 7b530f3 and 872b134,
   ``signoff sim`` with ``--at code``, ``--at temp`` and ``--at range2``; mid-code in range 2
   from the model bench's run of 7b530f3):

   ====== ===== ============ ============ ============ ===========
   Range  Code  t_d at -40 C t_d at 27 C  t_d at 85 C  share at 27 C
   ====== ===== ============ ============ ============ ===========
   1      0     9.53 ns      13.43 ns     16.98 ns     3.89%
   1      64    6.66 ns      9.56 ns      12.18 ns     3.78%
   1      127   4.97 ns      7.29 ns      9.39 ns      3.65%
   2      0     15.87 ns     22.22 ns     28.13 ns     1.62%
   2      64    8.82 ns      13.96 ns     18.78 ns     1.40%
   2      127   5.43 ns      9.12 ns      12.51 ns     1.15%
   ====== ===== ============ ============ ============ ===========

   t_d scales nearly as 1/I0 in range 1 (t_d I0 is 46 to 49 fC at 27 C), so the offsets hold at
   every code. Four times the capacitance does not leave t_d as it is: in range 2 it is about
   1.5 to 1.7 times range 1's at the same code, because part of the residue scales with C (the
   off transistor conducts before regeneration, which lengthens each half period by about
   (C V_T / I0) ln(1/lambda)), and the gates' resistance adds R C2^2 / C_eff, 1.7 to 2.7 ns at
   mid-code. Its share of the period still falls from about 3.8% to 1.4%, and its temperature
   coefficient with it, so the offsets had to follow the range.

Offsets for the second range
   In range 1, 4 t_d is about 4% of the period, and the deliberate offsets (products 2.50 and
   4.50) cancel its temperature coefficient. With C2 the delay's share falls to about 1%, so
   the same offsets would overshoot. Of the plan's levers, the switched offset units were
   taken: they cost no current, hold at every code as the offsets of range 1 do, and leave
   range 1 as it is. A shorter t_d costs current in both ranges, and a resistor per capacitor
   branch is exact at one code only. Three switched units in each V_HI cell (product 4.00)
   and two in D1 (6.75) left range 2 at 52.3 ppm/C at tt, with f falling from 250,749 Hz at
   -40 C to 249,114 Hz at 85 C (``drift`` at range2=1 on the extracted core of 239b93c with the
   range-2 devices of the schematic added unwired, scratch run of 2026-12-22). One unit of T13
   is worth about 25 ppm/C at this product, so one switched unit (product 3.00) was tried on
   the same netlist, and it gave 253,659, 253,666 and 253,668 Hz at -40, -15 and 10 C before
   the run was stopped. The drawn core has one switched unit in each V_HI cell.

Switch budget
   The gates are an NMOS of 10/0.45 um and a PMOS of 20/0.45 um, two fingers each, with the
   emitter on the middle strip. At 27 C and 1 V across them they are about 240 Ohm at 3.0 V and
   180 Ohm at 3.6 V, so the range-2 supply sensitivity stays near range 1's (0.097 %/V at tt
   against 0.3). In range 1 their drains load EA and EB. The kit deck gives each finger's
   terminals half the diffusion, so the extracted junction area on the emitter is about 40%
   larger than the drawn middle strip, and range 1's figures carry that load pessimistically.
   Off, both plates of C2 are held at VSS, and the range switch delays its line through two
   long inverters so that the hold devices open before the gates close and the gates open
   before the hold devices close.

C2 on the drawn core
   The kit's LVS deck reads cap_cmim as polarised. The first drawing put C2's bottom plate on
   PB, so that both bottom plates loaded side B in range 2. C2 is now written PB PA, and the
   bottom plates load EA (58.7 fF on PA) and EB (C's own). The extraction gave XA 39.1, XB
   36.5, EA 32.9, EB 41.9, OUTP 17.7, OUTN 18.5, CA 12.6 and CB 14.1 fF, and PB 24.0 fF. C2 at
   70.7 um a side gave 0.24948 MHz at tt, and range 1 moved from 0.99169 to 0.98846 MHz, from
   the gates' junctions and the longer straps to C. ``drift`` at range2=1 gave 1.48 ppm/C at
   tt over its six temperatures, with f rising from 249,424.6 Hz at -40 C to 249,470.8 Hz at
   85 C, each window settled, and a RANGE edge settled to 1% in 5.24 us going to range 2 and
   1.37 us going back (runs of ``signoff sim`` of 2026-12-22 on commit aacb243).

Range 1's drift with the range-2 gates
   Range 1's drift was 8.87, 16.51 and 4.87 ppm/C at tt, slow and fast before the second range
   (clean-clone run of ``.ci/run`` on commit dbd37ab) and is 10.18, 17.60 and 5.71 ppm/C with it
   (run of 55d2610). At tt the off transmission gates account for the rise: ``drift`` at -40
   and 85 C on the extracted core with XNA, XPA, XNB and XPB taken out gave 8.08 ppm/C (f from
   989,290 to 990,289 Hz), and with the switched offset units and their switches taken out as
   well 8.18 ppm/C, against 10.18 ppm/C (987,429 to 988,686 Hz) with everything in (scratch runs
   of 2026-12-23 on the cells of 55d2610's run). The gates lower f by about 1,860 ppm at -40 C
   and 1,600 ppm at 85 C. Holding the off plates at VREFH instead of VSS, which takes the off
   gates' drain-source voltage from about 1.3 V to about 0.3 V, gave 10.09 ppm/C (same runs), so
   the off current into the plates is not the cause, and the gates' junctions and overlaps on
   the emitters are what is left. With both gates at 0.4 of their width (junction areas scaled
   alike) range 1 gave 8.86 ppm/C, and with the PMOS halves taken out 8.98 ppm/C, so most of
   the rise is the PMOS drains' junction to their VDDA well (same runs). Gates of 0.4 width have
   2.5 times the resistance: on the same cells range 2 then gave 0.204 %/V of supply
   sensitivity against 0.096 (limit 0.3), 250.53 kHz at 3.0 V against 249.58, and 10.15 ppm/C
   of drift at -40 and 85 C against 1.50 (scratch ``supply`` and ``drift`` runs at tt and
   range2=1, 2026-12-23). Slow and fast were not run. Not mended yet: the change is to the drawn
   core, its extraction and the model's parameters.

Range-2 drift run length
   With six temperatures of 66.5 us, ``drift`` in range 2 took 32 minutes with six other runs
   on the machine, over the 30-minute run limit. The row runs four temperatures (a step of
   41.66667 C, which the deck accepts to within 1 mC of 85 C) and stops 9 us plus 11.5 periods
   of 230 kHz after the start. In the six-temperature run f rose monotonically, so the box of
   the four end and inner points is the box of the six to within the curve's bend.

Range 2 at slow and fast
   ``make range2-corners`` (``signoff sim`` of 2026-12-23 on commit 4d80073, four temperatures
   and five-period windows) gave range 2's drift as 7.98 ppm/C at slow and 2.24 ppm/C at fast,
   against 150. The whole search in range 2 at slow found code 88 and 0.24973 MHz, DONE at
   152.94 us, within 1% of 250 kHz. At fast it stopped 111.0 us in with 'timestep too small' at
   the replica diode XDR2. With a 20 ns maximum step in place of range 2's 40 ns (``--at
   tmax=2e-8``) the same search at fast found code 41 and 0.25028 MHz, DONE at 150.85 us, in
   12.7 minutes, so ``trim`` now takes 20 ns steps in both ranges. With them the search in
   range 2 found code 64 and 0.24948 MHz at tt (DONE at 145.72 us) and code 88 and 0.24974 MHz
   at slow (152.94 us), in about 16 and 17 minutes with two to four other runs on the machine
   (``signoff sim`` of 2026-12-23). Range 2's model points at tt gave 0.360% against the
   committed parameters in CI's form of the model bench (0.314% in range 1), as in the
   characterisation run of 7b530f3.

Run limit on a slower machine
   A clean-clone run of ``.ci/run`` on commit 872b134 (2026-12-22, a machine that reports 8
   cores of an Intel Xeon at 2.00 GHz, empty HOME) was stopped after 46 minutes, and the
   project's own CI run of f0b610e ran out of its 7,200 s: ``drift``, ``trim`` and the model
   bench passed the 30-minute run limit at every corner, and ``osc`` in range 2 at slow gave no
   value.

   Cause, found on 2026-12-23 on the same kind of machine. The machine does not do eight
   simulations' work at once. One 3 us run of the whole circuit (``osc`` at tt, one thread)
   took 40 s alone, 45 s each with four copies at once, 48 s with five, 63 s with six and
   188 s with eight. The CI run held signoff's six benches and the model bench's three
   simulations a corner, up to fifteen at once, so every run crawled. A census of the benches
   at tt with four at a time then showed where the work is: a ``drift_dc`` sample took about
   12 minutes, 8 of them at -40 C, where each half sweep started with dynamic gmin stepping
   (about 9,000 Newton iterations, 45 s) and met two to four more points that needed it. The
   model bench's own block simulations took about 80 minutes of one core a corner, and
   ``drift`` at six temperatures of 23.4 us about 29 minutes.

   Mends, none of which eases a limit or a row:

   - signoff runs five benches at a time, and the model bench starts a simulation only while
     fewer than five run on the machine (a lock and a count of ngspice processes).
   - CI's model bench compares the model with its committed parameters, after refusing them
     unless they name the digest of the tree (see "Committed parameters in CI" under Model).
     ``make model-run`` characterises afresh; its points now take two periods instead of four.
   - ``drift_dc`` starts each half sweep at 1.08 uA of drive instead of zero, from hints for
     every node outside the extracted core (``make drift-dc-nodesets``, generated from the
     nominal circuit's operating points there). About zero drive the sweeps' Newton steps failed
     into gmin stepping two to three times a half at -40 C, and the first operating point could
     land on either side of the cell: in one sample at 27 C it put XA at 2.34 V against the
     1.88 V of fold.inc's hint. A half started at -1.08 uA had its first operating point and
     two more points in gmin stepping, where the whole half had five. The folds lie near 4 uA,
     well outside the part left out.
   - ``drift`` runs four temperatures (-40, 1.67, 43.33 and 85 C) and a window of five periods,
     9 us + 6.5/fmin a temperature. Over the 5 C grid of "Drift over a finer grid" the box of
     the six temperatures at 25 C steps came within 3.4% of the grid's; a box of four
     temperatures may miss more of a bend between them, which ``make drift-grid`` (the grid
     beside the six 25 C steps) shows.
   - ``osc`` takes eight periods in range 1 (16 us) and five in range 2 (46 us, ending by
     44.2 us at the row's least 0.2125 MHz; the 54 us run had ended before its thirteenth
     edge at slow), and ``supply`` five periods a window in range 1 and four in range 2.

Search past the run limit under CI load
   A clean-clone run of ``.ci/run`` on commit 9e7e95a (2026-12-23, five benches at a time) was
   stopped after 34 minutes. ``osc`` took 4.9, 4.7 and 5.5 minutes at tt, slow and fast and
   ``drift`` (four temperatures, five-period windows) 18.8 and 16.8 minutes at tt and slow, but
   the three whole searches of ``trim`` reached the 30-minute run limit without DONE. Under
   that load the whole circuit costs about 17 s of one core a simulated microsecond, and a
   search runs about 150 us, so ``trim`` needs a simulation about twice as cheap. The whole
   search at tt alone with three or four other runs on the machine took 34.4 minutes and found
   code 67, 1.00096 MHz, DONE at 137.13 us (scratch run of 2026-12-23 on the netlists of
   9e7e95a).

   Levers tried on the first 8 us of the search, four runs at a time (scratch runs of
   2026-12-23, commit 9e7e95a): the crystal at 1 MHz instead of 32 MHz gave the same 3,682
   accepted points, so its events force no analog steps; a 40 ns maximum step gave 3,621;
   reltol 2e-4 cut the transient iterations by 17% (13,364 against 16,095); chgtol 1e-15 cut
   them by 19% at tt and gave 12,296 and 13,311 at slow and fast, but the whole search at fast
   then stopped at 30.1 us with 'timestep too small' at XDR2, and chgtol 1e-15 with reltol
   2e-4 stopped at tt 1.4 us in at ENAB. Over whole searches with three at a time (scratch
   runs of 2026-12-23 on the netlists of 9e7e95a), reltol 2e-4 alone stopped at tt 33.6 us in
   with 'timestep too small' at XDR2, and at slow and fast it found codes 91 and 43 (1.00046
   and 1.00111 MHz) in 34.9 and 34.1 minutes, no shorter than the search at tt at the
   sign-off tolerance. Device loads are about 80% of a run, and the bias
   bank's 90 and the DAC's 51 two-device units are 282 of the 483 hv PMOS. Written as single
   instances with m, they cut a 6-us ``osc`` run by 38% (scratch, 2026-12-22), but such copies
   share one mismatch draw (see "Reference copies drawn with m"), so that is no netlist for the
   mismatch benches. On the first 8 us of the trim deck (three runs at a time, the logic not
   loaded in any of them, scratch runs of 2026-12-23), the output stage's 30 IBO units merged
   into one instance took 4% off the device-load time, and the reference's 60 units merged as
   well took 33% off (68 s against 102 s), at the same 13,000 Newton iterations. The output
   stage's copy needs no unit matching; the reference's copy sets the DAC's ratio to IREF, so
   drawing it with fewer, wider devices is a design change to weigh against the DAC's span and
   its mismatch rows. Either changes the model's sources, so it waits for a characterisation
   run (``make model-run``, about an hour with five runs at a time).

   Fix: the parallel units of the bias bank's copies and of the DAC's upper bits became the
   fingers of one pair each (see "Parallel units as fingers"). ``make model-run`` then took
   37 minutes. In the clean-clone run of ``.ci/run`` on commit 55d2610 (2026-12-23, five benches
   at a time) the searches took 18.0, 18.4 and 19.5 minutes at tt, slow and fast and found codes
   67, 91 and 43 (1.00095, 1.00022 and 1.00073 MHz), range 2's search at tt 6.5 minutes, the
   model bench 12.3 to 13.8 minutes a corner, ``drift`` 9.5 to 11.7 and a ``drift_dc`` sample
   about 6. ``make test`` took 4,894 s and 336 core-minutes, inside CI's 7,200 s but not the
   30 minutes aimed at.

Run times through a link
   ``.ci/run``'s run-time table gave range 2's search at tt 61.8 minutes, over the run limit,
   where its files spanned 6.5 minutes. Cause: each ``trim`` run folder holds a link to the
   co-simulated logic, and the table read the time of the link's target, the logic's build at
   the start of CI. Fix: ``derelax.run_times`` leaves links out, with a test.

Datasheet behind its generator
   The committed datasheet still came from the run of dbd37ab, before the second range, while
   its generator already wrote RANGE into the pins, the operation and the rows. Cause: no
   clean-clone run had passed since range 2 was added, so it was never regenerated. Fix: it is
   generated from the confirming clean-clone run of e686219 (2026-12-23).

Tool fact: threads of a scratch run
   ngspice here is built with OpenMP and runs two threads unless ``set num_threads=1`` is in
   its init file. signoff's own init sets it; the kit's ``.spiceinit`` does not, so a scratch
   run started with the kit's init keeps two cores busy (seen with ``top -H`` on 2026-12-23).
   Scratch timings here use an init file with ``set num_threads=1``.

Outside-CI configurations without the range switch
   bench/crossings.toml, bench/drift_check.toml and bench/op_sweep.toml listed the cells before
   range_switch existed, so their runs would have had no range switch for derelax.sp. Cause: the
   cell was added to signoff/derelax.toml alone. Fix: all three list it (2026-12-23).

Tool fact: a variable followed by a dot
   In an ngspice control block ``print all > op_$celsius.txt`` wrote a file named ``op_``:
   ngspice read ``$celsius.txt`` as one variable name. ``op_$celsius`` with nothing after the
   variable works.

Tool fact: corners of a bench
   ``signoff sim CONFIG BENCH --corner ...`` runs every row of the bench at the corners given,
   including rows that carry their own ``at``. ``drift --corner tt,slow,fast`` therefore also
   ran range 2's drift at slow and fast, and ``--at range2=1`` on ``range_edge`` started that
   bench in range 2, where its second edge has no time to settle. Give ``--at range2=0`` when
   only range 1 is meant.

Tool fact: parameters in expressions
   signoff refuses an ``at`` value that a deck uses only inside another expression: with
   ``.csparam tstop={9u + 11.5/fmin}`` alone it reports that the deck of bench drift never
   uses {fmin}. A line ``.csparam fmin={fmin}`` lets a row set it.

Tool fact: the lock beside a clean clone
   A clean clone made in /tmp ran ``signoff run`` with "N/A lock ... nothing was compared",
   since signoff looks for the locked limits one folder above the checkout. Cause: the scratch
   folder had no such neighbour. Fix: clean clones are made beside the project's checkout,
   where the run of 6f7cbe2 (2026-12-23) printed "PASS lock 2 of 2 items passed".

Bias chain
----------

IREF cut switch
   A PMOS series cut between PC and CGDRAIN, with its well on VDDA, lost its gate drive to the
   body effect, and at VDDA 3.0 V the bench's sink pulled IREF to -0.5 V. The cut is an NMOS
   gated by ENA, which drops 41 to 55 mV.

Reference copies drawn with m
   The bias bank wrote its reference mirror and the output stage's copy as single instances with
   m=60 and m=30. In the kit's hv MOS mismatch model only the threshold and current-factor terms
   shrink with the square root of m W L. The W and L draws are absolute, so such an instance
   keeps about four times the beta sigma of as many separate units, and a comment gave twice
   the device's area. Both copies were then 60 and 30 separate units equal to the DAC's unit, so
   that a DAC unit copies one sixtieth of IREF (they are fingers now, see "Parallel units as
   fingers"). ``dac`` at tt gave spans of -26.63% and +26.22%
   and no non-monotonic step in any of 20 samples, the span's sigma over the samples 0.063 and
   0.079 points (``signoff sim signoff/derelax.toml dac --corner tt``, 2026-12-21, commit
   e69d1c8). A ``drift_dc`` sample then took 6.8 minutes against about 4 before, both on a
   loaded machine, so the 180 extra devices account for part of that at most.

Parallel units as fingers
   Device loads set the cost of a whole-circuit run, and the bias bank's 90 and the DAC's 51 unit
   pairs were 282 of its 483 hv PMOS. The parallel units of each copy and bit are now the
   fingers of one pair (w = n x 0.55 um, ng = n, l = 7.5 um): 60 for the reference, 30 for the
   output stage, 22 for the DAC's fixed part and 8, 4 and 2 for bits 6, 5 and 4. The series
   units of bits 0 to 2 stay separate. At nominal the two forms are one device: at
   V_SG = 1.3 V a 60-finger pair gave 13.979399 uA, as did a pair of m=60, where one 33 um wide
   finger gave 12.12 uA (scratch DC run of 2026-12-23). Over the first 8 us of the trim deck at
   tt, three runs at a time, the analysis took 55.8 s against 118.3 s (71.4 s with the bank's
   fingers alone), at the same 16,100 Newton iterations and 3,680 time points (scratch runs of
   2026-12-23 on the netlists of 941520f). The whole search at tt then took 19.3 minutes with
   four or five other runs on the machine, against 34.4, and found the same code 67 and
   1.00095 MHz (``signoff sim signoff/derelax.toml trim --corner tt --at range2=0``,
   2026-12-23, on the netlists of 8e5bc99). The nominal ``drift_dc`` figure stayed at
   195.02 ppm/C (``make drift-dc-nodesets``, same netlists).

   The kit draws an instance's W and L mismatch once, on its whole W and L, so the W term of n
   fingers falls as 1/n and the L term stays at 0.04%, where n separate units give 1/sqrt(n)
   for both. The threshold and current-factor terms are the same in both forms. From the kit's
   parameters (3 nm for W and L, 0.4% um for the current factor) the beta terms of bit 6 come to
   0.105% against 0.205% for eight units, and those of the reference to 0.048% against 0.075%.
   The simulated mismatch of the upper bits is therefore lower than the units gave. ``dac`` at tt
   over 20 samples gave spans of -26.63% and +26.22% at nominal and a span sigma of 0.057 and
   0.062 points against 0.063 and 0.079 with the units, and no non-monotonic step (``signoff
   sim signoff/derelax.toml dac --corner tt``, 2026-12-23, commit b125b32). Units spread about
   the array's centre draw their W apart, so the separate-unit figures stay the ones to compare
   a drawn DAC with.

Stacked I0 mirrors
   The I0-chain mirrors were single devices of L = 22 um, beyond the 10 um that the kit's models
   cover. Each is now three devices in series (10, 6 and 6 um, the longest at the drain), with
   the same W/L and area. Their bend from triode to saturation is softer, so the sink knee at
   ss and -40 C rose from 0.36 to 0.38 V and the emitter-sink margin in ``osc`` at the slow
   corner fell from 231.8 to 209.3 mV (scratch runs of 2026-12-21 on the schematic core).
   Among the stacks tried, the one with the longest device at the drain had the lowest knee.

Stack top source in the cold
   The V_LO stack source ran 2.5% low at 0.15 V of V_DS (ss, 3.0 V, -40 C) and regained it at
   3.6 V, which lifted the low threshold by 1.9 mV and gave 0.43 %/V in ``supply`` at the slow
   corner, against 0.22 %/V at tt. In DC fold sweeps at the two supply ends, 1% more current in
   the stack moved the swing by -0.14%, in the XA and XB sources by +0.14% and in the cell tails
   by -0.07%, and the stack's +2.6% dominated. Neither four times wider clamp cascodes nor a
   wider GQ source helped, and a W/L of 200 at L = 1 um still gained 2.1%, because the loss is
   a short-channel effect. The stack now has its own line, an I0 mirror into a 100/4 um PMOS
   diode copied by a 100/4 um source. ``supply`` then gave 0.054 %/V at slow and 0.0066 %/V at
   tt, the enabled current rose by 5 uA and start-up at slow took 3.64 us instead of 2.94 us
   (scratch runs of 2026-12-21 on the extracted core).

DAC steering drop
   The body effect leaves about 0.38 V across a PMOS steering switch at 1.3 uA, more than a
   triode drop. The cascode still keeps 0.5 V of margin at V(IM) = VDDA - 1.2 V, so it was kept.

Output stage and logic
----------------------

Bridge unknown band
   With ``in_low=0.4 in_high=0.8``, each edge into the co-simulated logic passed through an
   unknown state, and Icarus took both 0 to x and x to 1 as rising edges. The watchdog probe
   then toggled twice a period and a healthy search aborted at 14 us. Every adc_bridge that
   feeds d_cosim has ``in_low`` equal to ``in_high``.

Reset without an edge
   The testbench declared ``rst_n`` with an initial value of 0, which gives no negative edge,
   so the flip-flops with asynchronous reset stayed unknown. The testbench drives rst_n and en
   from unknown to 0 at time 0.

Watchdog round trip
   A request and acknowledge probe needs three clk_osc edges a round trip, so a two-period limit
   would abort a healthy search. It was replaced by a free-running probe in the clk_osc domain
   with a change detector, found while tracing the reset failure.

One-sided hysteresis
   The comparator first tripped at +24 and +6 mV at tt. A quarter-size switched NMOS copy on the
   sink side gave +25 and -14 mV. That window held the core's balance point (see "Operating
   point of the whole circuit"), so a static half-size copy on the source side now puts both
   trip points above zero, at +20 and +60 mV at tt (+17 mV at the least over the corners and
   the range, from a slow input ramp in a scratch run). The hysteresis stays about 40 mV, and
   the rising CLK edge comes 3.1 ns later.

Density rules on the routed logic
   The flow counts as violations the routing DRC markers of the final route and the slew,
   capacitance and fanout violations of its final report, and the routed trim_ctrl has none.
   The kit's KLayout DRC deck, run once by hand on the flow's GDS (``make drc`` of the stock
   flow, 2026-12-21), reported 15 findings, every one a density or fill rule over the whole
   die (Mx.j and Mx.k, MxFil, AFil, GFil, TM1 and TM2 c and d). With the flow's metal fill
   turned on, 11 were left. These are rules of the whole chip, left to the fill around the
   block, so the flow's figure does not count them. No run has checked them at chip level.

CAL before EN
   cal_sync was reset by RST_N alone, while the search stayed in reset until EN had been high
   for two XTAL edges. A CAL raised before EN therefore passed the edge detector inside the
   search's reset. It still cleared DONE, and no search ran, so DONE stayed low (code 64 and
   state IDLE 400 us later in a scratch Icarus testbench with CAL raised 200 ns before EN). The
   edge detector's last sample is now held low until the search is first released after EN or
   RST_N, so a CAL that is high then counts as a rising edge, and a CAL that rises while the
   search is held in reset is kept until the release. A watchdog abort does not clear the last
   sample, so a CAL held high through an abort starts no second search. The unit testbench
   covers CAL before EN, CAL with EN, a CAL pulse while EN is low, CAL across the release of
   RST_N and CAL held high through an abort (``make logic``, 36 checks passed, commit 6a1885b,
   2026-12-21). The same testbench on the previous trim_ctrl failed three of them. The routed
   trim_ctrl grew from 316 to 334 cells and still has no violation, with a hold slack of 0.308
   and 0.100 ns at the slow and fast corners (``make flow`` on the same logic, 331 s).

Reset test blind to unreset state
   Icarus takes the default branch of ``case (x)``, and that branch sets IDLE, so a state
   register without reset looked reset at the outputs. The test also watched the idle outputs
   for only 10 us, while a phantom search takes about 130 us. The reset test now checks every
   register of trim_ctrl for unknowns at time zero, while reset is held, at the release and at
   every clock edge after it, and it watches code 64 and DONE low for 250 us after the release.
   Scratch copies of trim_ctrl, each with one register's reset removed, were run through it
   (``tests/logic/tb_trim_reset.sv`` in Icarus, commit 1a27745, 2026-12-21):

   ============  ========================================  ===============
   Register      Caught by                                 Unknown outputs
   ============  ========================================  ===============
   state         register check at time zero and release   0
   bit_index     register check at time zero and release   0
   periods       register check at time zero and release   0
   window_count  register check at time zero and release   0
   searching     register check at time zero and release   0
   ============  ========================================  ===============

   Every mutant failed the test, and none of them made an output unknown or moved code 64 or
   DONE during the idle watch, so the register check is what catches them.

Benches
-------

DC folds lost their branch
   The core is a latch when its emitters are driven by a voltage, so each fold must be reached
   by a sweep that starts outside the hysteresis. A second sweep started inside it landed on
   the other branch. The first ``drift_dc`` mapped its sweep variable so that one sweep reached
   the window in a few steps and crossed it at 1 mV a step, and fitted the last three points
   before the jump. That bench was replaced by the current-driven sweep described under
   "Fold sweep of one mismatch sample".

Co-simulation cost
   An analog 32 MHz crystal source added four breakpoints a cycle to the whole circuit's time
   points, so the crystal is a digital clock in ``trim``, since it reaches only the logic. The
   rest of the extra cost of ``trim`` was the truncation tolerance (see "Trim runs past their
   time limit").

Co-simulation time reversal
   With the default output delay of 1 ns, a code change from the logic cut the analog time
   step back to the logic's output time, after the logic had already been run to the end of the
   step. Icarus cannot step back, and ngspice printed 'time reversal' errors, which void the run.
   The logic's outputs leave d_cosim 50 ns late, longer than a time step, so no step is cut.

DAC bench at bit edges
   With the level shifters in the ``dac`` bench, the transient stopped with 'timestep too
   small' at some edges of bit 0 (at the IREF node), whatever the edge times or the Newton
   limits. Backward Euler passed those edges but had not finished after 17 minutes, and a DC sweep over the codes
   needed gmin stepping at every code, about 5 s a point. The bench now drives the DAC's
   VDDA-level bit lines directly, as the level shifters do, and its transient takes about a
   minute. In the ``trim`` bench the same failure stopped the slow and fast corners at the first
   code edge from the logic, so the bridge that drives the code pins has 5 ns edges. The code
   lines change only between counts, so the edge rate does not touch the search.

DAC sweep as DC
   A DC sweep over 128 codes took 7.5 minutes at tt in a scratch bench of the DAC alone (about
   1,500 Newton iterations an operating point over 270 PSP devices).

Power-down operating point
   At -40 C the operating point in power-down failed, and so did ngspice's transient fallback,
   at the floating isolated well of a clamp cascode, and at 27 C it still failed with a shunt of
   1 fA/V. Every node with no DC path in power-down now sees ``rshunt=1e13`` (0.1 pA/V, well
   under a nanoampere over the whole circuit), which the sign-off configuration sets for every
   bench. Even so the operating point in power-down then failed at the fast corner, so the
   benches take it running, where every node has a DC path (see the start-up note).

Drift run too short at the slow corner
   At 0.90 MHz the 16 us run of each temperature in ``drift`` ended before the 14th CLK edge, so
   the slow corner gave no drift. Each temperature then ran 20 us (22 us now, see "Drift window
   before the bias settled"). A run of the bench alone at
   the slow corner on 2026-12-21 (``signoff sim signoff/derelax.toml drift --corner slow``) put
   the 14th edge at 16.1 us and gave 31.6 ppm/C in 9.4 minutes of one core.

   The 22 us run still ended before the last edge of the window below 0.77 to 0.85 MHz,
   depending on where the first edge after 9 us falls. The run of each temperature now lasts
   9 us + 11.5 / fmin, where ``fmin`` is a deck parameter (0.8 MHz, the least mid-code
   frequency from which the DAC still reaches 1 MHz), which is 23.4 us. A run that meets a
   slower oscillator can pass a lower ``fmin`` with ``--at fmin=...``. The window still begins at
   9 us, so its settling is as before, and the run costs about 6% more.

Trim runs past their time limit
   The 180 us search took 37 to 40 minutes of one core in the CI run of 2026-12-20, and 24.6
   to 27.4 minutes in that of 2026-12-21, so the bench carried a 150-minute limit. The cost
   was not the logic. A scratch run of the first 26 us of ``trim`` at tt gave the same 23,476
   accepted time points with the 32 MHz crystal as with a 1 kHz one, so the crystal's events
   cut no analog step. The time points crowd the CLK edges instead (about 170 in the 2 ns of
   each output edge and 200 more in the core's regeneration). ngspice cuts ``trtol`` from 7 to 1
   in any deck with XSPICE devices ('Reducing trtol to 1 for xspice A devices'), so ``trim``
   ran with a truncation tolerance seven times tighter than every other bench. The bench now
   sets ``xtrtol=7``, which restores the usual tolerance, and ends at 160 us instead of 180 us.
   In scratch runs of 14 us at tt the settled period moved by +376 ppm with the change, and
   the accepted points fell from 851 to 467 a microsecond. A looser charge tolerance (1e-15)
   roughly halved the cost again, but left 40 ppm of period-to-period scatter, so it was not
   taken.

   The whole search was run twice at tt from the same netlists (2026-12-21, the schematic
   core). At the former settings it took 24.8 minutes of one core, found code 66 and gave
   1.001099 MHz. With ``xtrtol=7`` and the 160 us run it took 12.1 minutes, found code 66 and
   gave 1.001461 MHz, 0.036% higher. In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b),
   on the extracted core and with every core busy, each search took 19.7 to 20.3 minutes.

Time points of the CLK edges
   Before the change below, the whole search at tt took 76,913 accepted and 33,517 rejected
   time points and 351,300 Newton iterations (a scratch copy of ``trim`` with ``rusage all``,
   2026-12-21, commit 2bb7a9c, extracted core, 1,884 s with the machine loaded). A scratch
   copy of ``osc`` that kept every accepted point put 459 of them in each settled period.
   With the output stage's input pair removed, so that nothing in it switches, the core
   alone took 209, about 85 around each regeneration and the rest at the 20 ns maximum step.
   The other 250 belonged to the output stage's two edges, mostly in steps of 2 to 20 ps over
   about 2 ns.

   The output stage alone, driven by a smooth differential input of the core's swing, repeats
   this (1,622 accepted points in 4 us against 208 with its pair removed) in 4 s a run, so its
   variants were measured there. Device sizes, 1 um hysteresis switches, four times the
   comparator's current and ten times the wire loads each moved the count by under 7%.
   Every device that switches costs about the same number of points, because the truncation
   test weighs each device charge against the charge tolerance (``chgtol`` 1e-16 of the
   sign-off configuration, which 1e-14 would cut to 707 points), whatever the device's size.
   Each stage therefore adds its share to an edge: the input pair about 55 points, the fold
   about 30, the inverters and the switched hysteresis copies about 90, and the load's
   inverter about 18.

   The first inverter and the NAND gate of the CLK driver are gone. One inverter drives CLK
   from COMPARE, CLK switches the hysteresis copies, and the power-down pull-up on COMPARE
   holds CLK low, as the NAND gate did. In the scratch copy of the first 26 us of ``trim`` at tt
   the accepted points fell from 12,311 to 10,884 and the iterations from 56,459 to 48,683,
   and the points within 0.5 ns of a CLK edge from about 80 to 36. The period moved by 0.5 ppm.
   ``osc`` at tt gave 0.992154 MHz against 0.992150 MHz, the same supply current (94.73 uA)
   and the same VCE figures, and ``startup`` at tt 2.84 us (both 2026-12-21, commit 27f01da).
   The output stage alone, on a slow differential ramp with about 6 uA into IBO, trips at
   +20.5 and +63.9 mV at tt against +20.8 and +63.7 mV before, and within 0.5 mV of its former
   trip points at the slow and fast corners too (scratch runs of 2026-12-21).

   ``trim`` also stops 13 us after DONE rises, with ngspice's ``stop when`` and ``resume``
   in its control block, in place of running to 160 us. The post needs the code 1 us after
   DONE and nine periods from 2 us after it. A DONE before CAL, or none, lets the run go on
   to 160 us.

   A 100 ns maximum step, which would have cut the 20 ns steps between the edges, stopped the
   short copy at 4.2 us with 'timestep too small' at T13A1, so the step stays at 20 ns.

   A charge tolerance of 1e-14 in ``trim`` alone, which the output stage's runs priced at less
   than half the points of an edge, stopped the whole search at the fast corner 1.35 us in, at
   the first regeneration after EN, with 'timestep too small' at the replica diode XDR2 (scratch
   copy of ``trim`` with ``option chgtol=1e-14``, 2026-12-21, on the merged power-down, bench and
   logic changes). Longer steps into a regeneration fail there as in "Start-up after a long
   power-down", so the tolerance stays at 1e-16. With the output stage above, the 100 ns step
   and this tolerance, three attempts are recorded, and the cut of a third stays on the pending
   list with its best figure.

   With both changes the whole search, run from a scratch copy of ``trim`` with ``rusage all``
   on 2026-12-21 (commit 67b9fd4, extracted core), gave:

   ======  ==========  ==========  ==========  ====  ===========  ===========
   Corner  Accepted    Rejected    Iterations  Code  f (MHz)      Run time
   ======  ==========  ==========  ==========  ====  ===========  ===========
   tt      63,420      25,904      284,695     66    1.00051      1,232 s
   slow    64,862      28,473      295,443     91    1.00372      1,288 s
   fast    65,842      27,430      290,974     42    1.00007      1,285 s
   ======  ==========  ==========  ==========  ====  ===========  ===========

   At tt that is 17.5% fewer accepted points and 19.0% fewer iterations than before, not the
   third that was sought, with the same codes and the frequencies of the sign-off run of
   ec0134a (1.0005, 1.0037 and 1.0001 MHz). The machine was less loaded than for the run
   before (load average about 8 against up to 20), so only the counts compare. The rest of
   the cost is the core's own (209 points a microsecond with a silent output stage) and the
   output stage's remaining stages, each of which the charge tolerance prices alike.

   The decoupled reference pins (see "Reference pins at the onset of a regeneration") came
   after these runs. From the same scratch copy on 2026-12-21 (commit 2607e6e) the search
   then gave:

   ======  ==========  ==========  ==========  ====  ===========  ===========
   Corner  Accepted    Rejected    Iterations  Code  f (MHz)      Run time
   ======  ==========  ==========  ==========  ====  ===========  ===========
   tt      63,411      26,001      280,777     66    1.00040      1,209 s
   slow    65,057      28,677      292,858     90    0.99977      1,315 s
   fast    65,818      27,330      288,285     42    0.99999      1,384 s
   ======  ==========  ==========  ==========  ====  ===========  ===========

   The pins lower f by about 110 ppm at tt and 250 ppm at the slow corner, and at the slow
   corner that was enough to turn the last decision of the search, so it ends one code lower
   and 0.39% lower in frequency, nearer 1 MHz.

Crystal clock behind its source impedance
   The specification asks for the crystal clock through a real source impedance. In ``trim`` it
   is still an ideal digital clock (d_osc) straight into the co-simulated logic, which is a
   deviation from the specification. A scratch copy of the first 26 us of ``trim`` at tt drove
   XTAL as an analog node from a 32 MHz pulse source with 1 ns edges, through 1 kOhm into 3 fF
   (a logic input), and into the adc_bridge in front of the logic (2026-12-21, commit 2bb7a9c).
   Against the same copy with the digital clock it took 51,211 against 12,311 accepted time
   points, 10,832 against 5,477 rejected ones and 155,371 against 56,459 Newton iterations,
   and 777 s against 410 s. Each of the source's 128 corners a microsecond is a breakpoint,
   after which ngspice restarts with a short step, and each cost about 12 accepted points.
   A 32 MHz sine in place of the pulse has no breakpoints, but its node must still be
   followed. With the present output stage that copy took 27,475 against 10,884 accepted
   points and 106,677 against 48,683 iterations (2026-12-21, commit 2607e6e). Either way a
   whole search would take 2.2 to 3 times as long, 45 minutes to an hour of one core alone,
   so the crystal stays digital. The trimmed code depends only on the count of crystal edges.

Reference pins at the onset of a regeneration
   ``drift`` at the slow corner over eleven temperatures (12.5 C apart) had stopped at one of
   them with 'timestep too small' at VREFH, 9 us into the run. A scratch run of the five
   temperatures between the bench's own (the circuit of commit 2bb7a9c, 2026-12-21) stopped
   at 47.5 C, 9.01 us in, with 'trouble with node vrefh', and a run of that temperature alone
   (``--at tfirst=47.5 --at tlast=47.5``) repeated it exactly. The circuit had run on 10 ns steps, the bench's maximum, along the linear ramp
   up to the onset of a regeneration. There the step fell to 5.4 and 3.4 ns, and the next one
   failed to converge at any size, with 1,414 iterations at that time point. Over those last
   steps the VREFH pin's current rose from 52 to 119 nA, as the V_HI cells began to switch.

   The reference pins were driven through 1 kOhm alone, with no capacitance to ground, so at
   each regeneration they followed the cells' currents. In a scratch copy of ``osc`` at tt VREFH
   fell by 1.8 mV and rose by 0.6 mV at every regeneration, a current of up to 1.8 uA, where
   the steady base current is about 50 nA. At the slow corner and 47.5 C the pins swung by
   1.8 mV (VREFH) and 0.8 mV (VREFL). With 10 pF on VREFH alone
   the same run stopped earlier, at 5.09 us, with the trouble at VREFL. With 10 pF on both it ran
   through, and so did the bare pins with a 5 ns maximum step, so a long step into the onset of
   a regeneration fails when a reference pin can follow the cells within one step.

   A buffered reference has capacitance at its output, and its decoupling holds the pin over
   nanoseconds, so ``stimulus.inc`` now gives each pin 10 pF behind its 1 kOhm. The pins then
   swing by 0.9 and 0.4 mV at that point, and f there moves by -255 ppm (903.17 against
   903.40 kHz). Every bench that includes the stimulus moves with it, by about that much. The
   new output stage alone also let that temperature run, since it changes the step sequence,
   which does not mend the cause. Whether the core should carry its own decoupling on VREFH
   and VREFL, so that its thresholds do not hang on the reference's impedance, is open.

   With the new output stage and the decoupled pins, ``drift`` at tt gave 10.11 ppm/C (slope
   +10.32 ppm/C, window change at most 1.5 ppm) against 9.82 ppm/C in the sign-off run of
   ec0134a, every frequency about 110 ppm lower (``signoff sim signoff/derelax.toml drift
   --corner tt``, 2026-12-21, commit 2607e6e). ``osc`` at tt gave 0.992045 MHz against
   0.992154 MHz without the decoupling, with the same supply current and VCE figures within
   0.3 mV.

Benches near the run limit in CI
   In the clean-clone run of ``.ci/run`` of commit b50fab8 (2026-12-21), with eight benches at a
   time on eight cores, the three whole searches took 27.3, 28.0 and 28.4 minutes at tt, slow
   and fast, and ``drift`` at the fast corner about 29.5 minutes, against signoff's 30. The
   output stage's cut had brought the search near 20 minutes of a loaded machine before the
   bias bank's 180 separate mirror devices and the longer drift run were added. ``make test``
   now runs at most six benches at a time, so that the runs slow each other down less.

   On this machine eight simulations at once cost each of them only 15% (copies of ``osc`` at tt
   with KLU: one alone took 102 s, four at once 107 s each, eight 116 to 118 s; 2026-12-21), so eight
   benches alone do not explain 28 minutes. What does is more simulations than cores: the model
   bench runs three simulations of its own, so three model runs beside three other benches make
   twelve, and other work shared the machine then. In the clean-clone run of commit 6ae3b9a
   (six benches at a time, two more simulations beside it) the longest runs took 13.0 minutes
   (``drift`` at fast), 12.9 (``model`` at slow) and 12.4 to 12.5 (the searches), and the whole
   run 45 minutes and 267 core-minutes. ``.ci/run`` now prints the cores, the core-minutes and
   the longest runs, from the times of each run folder's files (``derelax.run_times``), because
   signoff's report.json carries no run times.

   Where the time goes: in ``osc`` at tt (24 us, 9,863 accepted time points, 45,403 Newton
   iterations) 88 of the 110 s of the transient load the devices, 2 ms an iteration for about
   440 PSP devices and 47 npn13G2. The bias bank's 90 units and the DAC's 22 fixed units alone
   cost 31 s of it: a scratch copy with each group as one device of m=60, m=30 and m=22 ran in
   74 s, its frequency 5 ppm from the units', but the separate units are what the mismatch draws
   need (RV18). KLU instead of Sparse 1.3 saved 8 s (7%). reltol 1e-3 stopped with 'timestep
   too small' at the replica XTR1. Of the 267 core-minutes, ``drift_dc`` takes about 85 (20
   samples, each with six operating points in gmin stepping), the model bench 50 to 70, the
   searches and ``drift`` about 37 each. The 200 core-minutes aimed at for the whole run are not
   reached.

   ``drift`` at reltol 5e-5 (see "Period hops in the drift window") made it the longest bench:
   in the clean-clone run of commit dbd37ab (2026-12-22, six benches at a time, nothing else
   running) it took 19.4, 17.1 and 15.5 minutes at fast, tt and slow, against 15.0, 14.0 and
   12.5 at reltol 1e-4 in the run of 4c83692, and the whole run 298 core-minutes against 284.
   19.4 minutes is two thirds of the run limit; on a machine that loads as the one of commit
   b50fab8 did, it would come near the limit again.

Negative values in a compose list
   ``pd`` took the largest power-down VCE with ``compose vce_ends values $&a $&b ...`` and
   ``vecmax``. ngspice reads such a list as expressions, so ``0.01 -0.03`` became one value,
   0.01 - 0.03, and the 20 values collapsed into a few sums of runs of them. The figure it
   printed was not the largest VCE: in the clean-clone run of commit 6ae3b9a it gave 13.9, 49.8
   and 8.0 mV at 3.6 V at tt, slow and fast, where the largest of the 20 values printed beside
   it were 23.5 mV (the replica XTR1), 49.8 mV (XDR2) and 126.6 mV (the stack's top diode D3).
   The row's bound of 1.2 V was never near, so its verdict stood. A one-line ngspice deck
   showed the reading (``values 0.5 -0.25 -0.125 0.01`` gave two values, 0.125 and 0.01).
   Every value in the benches' compose lists now stands in parentheses, which ngspice keeps
   apart; ``osc`` had the same form, but its peaks and headroom values were all positive, so
   its figures were right (checked against each printed value of the same run).

Long runs on a loaded machine
   The first runs of ``make drift-grid`` (six chunks a corner, five temperatures in the longest)
   and ``make drift-crossings`` (six temperatures a run) shared the machine with other benches,
   about eleven runs on eight cores, on 2026-12-21. Each run that held five or six temperatures
   had not finished after signoff's 30 minutes and gave no value, while the chunks of four
   temperatures finished in about 25 minutes. The grid now runs in 13 chunks of two
   temperatures, about 7 minutes each, and the crossings run with no other bench beside them.

Drift over a finer grid
   ``drift`` takes its temperatures from deck parameters: from ``tfirst`` to ``tlast`` in
   steps of ``tstep``, of which a run takes every ``chunks``-th step from the ``chunk``-th on.
   The defaults gave the bench six temperatures at 25 C steps until 2026-12-23 and give four
   now (see "Run limit on a slower machine"). ``make drift-grid`` runs the 5 C grid
   (-40 to 85 C, 26 temperatures) at tt, slow and fast in six chunks a corner, each in its own
   run folder under ``build/drift_grid``, and ``derelax.drift_grid`` then refuses the grid
   unless every temperature has exactly one value with a settled window. It prints each
   corner's frequencies and the box figure and slope of the whole grid beside those of the
   six temperatures at 25 C steps, which lie on the grid. ``GRID_CORNERS``, ``GRID_CHUNK`` and
   ``GRID_JOBS`` pick corners, chunks and parallel runs, so that the grid can be spread out.
   A temperature costs 3 to 3.5 minutes of one core, so the grid takes about 4 hours of one
   core, or about 90 minutes with three jobs. A chunk of two temperatures at the slow corner
   (``make drift-grid GRID_CORNERS=slow GRID_CHUNKS=13 GRID_CHUNK=5 GRID_JOBS=1``, 2026-12-21,
   commit 2607e6e) ran -15 and 50 C in 7 minutes, and the grid check then named the 24
   temperatures still missing and failed, as it must.

   On the present core (power-down clamps, V_LO stack about the pair, decoupled reference pins
   and the bias bank's separate units), ``make drift-grid GRID_CORNERS=slow GRID_CHUNKS=13
   GRID_JOBS=3`` ran all 26 temperatures at the slow corner on 2026-12-21 with no solver stop,
   but at 15 C the window's period moved by +25.7 ppm, over the 20 ppm the post allows.

   With the extraction's capacitors in a fixed order (commit 6ae3b9a), ``make drift-grid
   GRID_JOBS=6`` ran the 5 C grid at all three corners at the sign-off tolerance on 2026-12-22.
   tt and slow gave all 26 temperatures with settled windows (the slow 15 C window now moved
   +14.9 ppm, the largest elsewhere -19.5 ppm at tt and 75 C). The fast corner gave 24: at -30
   and -25 C the window's period moved by -55.3 and -47.1 ppm, where single edges jump by 30 to
   60 ps against their neighbours, the period hops of "Period hops in the drift window" grown
   past the post's limit. Over the grid the box figure is 9.35 ppm/C at tt (9.04 from the
   bench's six temperatures of the same runs) and 17.65 ppm/C at slow (17.65).

   The same grid with ``tight=1`` (``GRID_TIGHT=1 GRID_JOBS=8``, reltol 2e-5 and 5 ns steps;
   reltol 1e-5 had stopped a single run at tt and 75 C) settled every window that it reached to
   within 6.9 ppm, and slow gave all 26 temperatures: 15.86 ppm/C over the grid and over the
   bench's six. At nine temperatures the run stopped 59 to 61 ns in, soon after EN falls at
   50 ns, with 'timestep too small' at the replica XTR1: tt at -40 C, and fast at -40, -35, -30, -25, -20, -10, -5 and
   10 C. Over the 69 temperatures that both tolerances gave, the tight runs lie 226 to 515 ppm
   lower in frequency, and the figures move little: box 9.08 to 8.76 ppm/C at tt (25
   temperatures), 17.65 to 15.86 at slow (26) and 4.46 to 3.98 at fast (18), signed slope
   +9.16 to +9.00, +16.12 to +15.61 and +2.85 to +3.47 ppm/C. In single-temperature scratch runs at tt and 75 C (2026-12-22) the
   frequency's offset from 1 MHz was -8,034 Hz at reltol 1e-4, -8,371 Hz at 3e-5 and -8,433 Hz
   at 2e-5, so the absolute frequency of every bench carries a few hundred ppm of the
   simulator's error, which the trim takes out and the drift figures barely see.

   A scratch run of the fast corner at -40 C to 120 ns at the sign-off tolerance (2026-12-22)
   shows the event behind the tight stop. When EN falls, pd_switch pulls GP from 2.6 V to 0 V
   within 2 ns, and through XMCR's gate capacitance GP drags the replica's collector CR from
   1.39 V to 0.31 V by 54 ns and 0.19 V by 58 ns, while XTR1's base stays on VREFH (1.08 V) and
   its emitter YR falls to 0.18 V. XTR1 then sits deep in saturation with about 0.9 V on both
   junctions and draws a pulse from VREFH, which dips by 18 mV behind the bench's 1 kOhm and
   10 pF. That is a fault of the circuit's power-down entry, not only of the solver.

   Its cause is the order in which the lines fall. pd_switch grounded GP within 2 ns, but the
   tail line NT had no clamp: it drained only through its own diode, so the replica's tail
   went on sinking from YR for microseconds after XMCR was cut, and pulled CR down until XTR1
   saturated (the cells' collectors C13A and C18B under the same GP saw the same). pd_switch
   now grounds NT as well, through a 4/0.5 um NMOS gated by ENAB, which takes NT below
   threshold within 2 ns, ahead of GP. Nothing in the drawn core changes. The same scratch
   deck at reltol 2e-5 and 5 ns steps (fast, -40 C, 2026-12-22) stopped at 59.3 ns without the
   clamp; with it NT was at 4 mV 2 ns after EN fell, CR settled at 0.45 V with no current
   through XTR1, and the run went on to its end at 200 ns. The reference dip at the pin stays
   about 18 mV: it comes from the gate capacitance of the reference's common-gate device and
   of the cascodes as IREF and GP fall, and recovers within 50 ns (a 0.6/8 um GP clamp, which
   slows GP's fall to about 20 ns, made it 14.6 mV and was not kept). ``drift`` with
   ``tight=1`` then ran through -40 C at tt and fast, where it had stopped (``signoff sim``
   of 2026-12-22). ``pd`` at tt gave 3.06 nA at 85 C as before, and ``startup`` at slow
   3.17 us as before (the same day's scratch runs).

   With NT clamped (commit 7cb3a0d), ``make drift-grid GRID_TIGHT=1 GRID_JOBS=8`` (2026-12-22,
   41 minutes of wall time for 39 runs of two temperatures, eight at a time) gave all 78
   temperatures of the grid, with no solver stop and every window settled: its period moved by
   7.5 ppm at most (tt, 80 C), against the 20 ppm the post allows. ``make drift-grid`` now runs
   at this tolerance unless ``GRID_TIGHT=0`` is given, since at the sign-off tolerance the
   period hops at the fast corner's cold end left two windows unsettled in the grid of 6ae3b9a.
   ``GRID_TIGHT=0`` now takes the bench's own reltol of 5e-5 (see "Period hops in the drift
   window"), at which no grid has been run. Box figure and signed
   slope over the grid, beside those of the bench's six temperatures taken from the same runs:

   ======  ===============  ==================  ================  ===================
   corner  box, 5 C grid    box, bench's six    slope, 5 C grid   slope, bench's six
   ======  ===============  ==================  ================  ===================
   tt      8.96 ppm/C       8.72 ppm/C          +9.22 ppm/C       +8.97 ppm/C
   slow    15.86 ppm/C      15.86 ppm/C         +15.61 ppm/C      +15.77 ppm/C
   fast    4.93 ppm/C       4.88 ppm/C          +4.96 ppm/C       +4.77 ppm/C
   ======  ===============  ==================  ================  ===================

   The finer grid moves the box figure by at most 0.24 ppm/C: the curve has no bend between
   the bench's temperatures that the six miss. Against reltol 1e-4, at which CI's ``drift``
   ran until then, the tight figures lie lower at slow (15.86 against 17.65 ppm/C in the grid
   of 6ae3b9a), as the earlier tight runs showed. The frequencies of the grid, at mid-code (code 64):

   ::

      T (C)   tt (MHz)   slow (MHz)  fast (MHz)
        -40   0.990482   0.901063    1.099448
        -35   0.990552   0.901196    1.099495
        -30   0.990617   0.901327    1.099547
        -25   0.990682   0.901438    1.099594
        -20   0.990746   0.901515    1.099640
        -15   0.990805   0.901604    1.099686
        -10   0.990866   0.901687    1.099728
         -5   0.990927   0.901769    1.099775
          0   0.990985   0.901851    1.099817
          5   0.991041   0.901931    1.099855
         10   0.991100   0.902005    1.099891
         15   0.991151   0.902079    1.099931
         20   0.991202   0.902156    1.099964
         25   0.991255   0.902232    1.100000
         30   0.991302   0.902302    1.100026
         35   0.991341   0.902365    1.100051
         40   0.991382   0.902436    1.100074
         45   0.991419   0.902494    1.100091
         50   0.991455   0.902548    1.100103
         55   0.991484   0.902602    1.100115
         60   0.991517   0.902654    1.100119
         65   0.991537   0.902712    1.100126
         70   0.991564   0.902763    1.100115
         75   0.991567   0.902781    1.100113
         80   0.991592   0.902809    1.100097
         85   0.991563   0.902851    1.100074

   Each tight temperature took about 3.3 minutes with eight runs at a time.

Trim operating point in power-down
   In the run of ``.ci/run`` of 2026-12-21 (commit 1f9214e) the ``trim`` bench at the fast
   corner gave no value. Unlike every other bench it still took its operating point with EN
   low, and in power-down gmin stepping, source stepping and the transient fallback all
   failed. Its EN source now holds EN high at the operating point and low from 50 to 100 ns,
   as ``code.inc`` does for the other benches. A scratch operating point of that deck at the
   fast corner then converged by dynamic gmin stepping, and the run of ``.ci/run`` of
   2026-12-21 (commit 4b87b2b) trimmed the fast corner to 1.0024 MHz.

Follower VCE at the slow, hot crossing
   The first ``make crossings`` (commit 056f3c8) gave the follower FA a VCE of 1.214 V at ss,
   3.6 V and 85 C, over 1.2 V. The follower's collector sits one cascode VGS under GQ, so the
   GQ diode in core_bias went from 5 to 10 um wide. A scratch ``osc`` there gave 1.153 V, and
   the clamps' conducting VCE at the slow corner fell from 0.157 to 0.144 V. The case is the
   row ``vce_max_slow_hot`` (1.158 V in the run of ``.ci/run`` of 2026-12-21, commit 4b87b2b).

Operating point of the whole circuit
   In the run of ``.ci/run`` of 2026-12-21 (commit 5fd2072) the operating point of ``trim`` at
   the fast corner failed both gmin and source stepping and converged through ngspice's
   transient fallback, and a run at tt on a finer temperature grid aborted. The running
   operating point is solved with EN high, where the core sits at its balance point and OUTP -
   OUTN is about 0.1 uV. The output-stage comparator's window then ran from -13 to +24 mV, so
   the comparator, a latch inside its window, had two DC states, and the solver fell between
   them at some temperatures. A scratch copy without the hysteresis switches, and one with
   50 mV in series with OUTP, converged at every temperature. Nodesets on the comparator did not
   help, because ngspice drops them during gmin stepping. The window now lies above zero (see
   "One-sided hysteresis"), and ``make opsweep`` solves the operating point of the whole
   circuit every 5 C from -40 to 85 C at each corner. On 2026-12-21 all 78 points converged
   (run folder ``build/opsweep``, the extracted core), and COMPARE came out high at every
   point. A rerun on the re-centred core (commit 5b81cea) converged at all 78 points again,
   every one through dynamic gmin stepping.

   None of them converges without ngspice's first fallback, dynamic gmin stepping. A single
   sg13_hv_nmos source follower with its bulk on VSS (3.3 V drain, 2.5 V gate, 5 uA sink)
   fails plain Newton on its own, which jumps to 11 V, while the same device with its bulk on
   its source, an sg13_lv_nmos or an npn13G2 follower converges directly. The pair, T13, T18
   and replica cascodes and the reference pin's common-gate device are such followers, so a
   direct solution is out of reach without a change to the model or the simulator.

Fold sweep of one mismatch sample
   In ``drift_dc`` sample 9, the operating point at the start of the falling voltage sweep at
   -40 C did not converge, so that sample gave no value. A rerun of the 20 samples showed that
   sample 3 also needed the transient fallback at -40 C, inside its sweeps. A sweep that went
   up and back down at -40 C failed at the jump past the first fold, because the solver must
   find the far branch of the latch there. The bench now drives a current across the emitters
   in place of the timing capacitor and sweeps it from -0.92 I0 to +0.92 I0. With its emitter
   currents set the sweep is smooth, and each switching threshold is the peak or the dip of
   v(EA) - v(EB), fitted over seven 5 nA steps. In scratch runs of 2026-12-21 on sample 1,
   the thresholds agree with the
   voltage sweep's folds within 0.4 mV at each temperature, and their sum moves by 0.04 mV
   over the range. The charging current is now read at the folds rather than at the start of
   the sweep, and sample 1's drift moves from 192.4 to 193.3 ppm/C.

   The first point of a current-driven sweep still failed in one sample, at -0.92 I0 (sample
   19) or at zero current (sample 9), at every temperature. Why the solver lost its way there
   was not run down. A ``.nodeset`` on the collector, follower and stack nodes, with levels
   that follow the temperature, starts the sweep near the solution where QB is nearly off. With it all 20 samples converge at all three temperatures, with no failed
   stepping, and the sweep takes under a minute a sample instead of two to three. Every
   operating point still needs ngspice's dynamic gmin stepping, which completes.

   With only the pair's mismatch on (a scratch run that split the drift sigma by device
   group), sample 5 stopped at -40 C near zero current with 'timestep too small' at the
   replica stack, after every stepping method had failed. With 200 Newton iterations a sweep
   point instead of ngspice's 50 (``itl2``) the same deck ran through all three temperatures.
   On the final core sample 15 then stopped at the same place with 200. With 500 it ran
   through, and so did a sweep with half the step, both giving 209.78 ppm/C, so the bench
   allows 500.

Fold sweep from the off side
   The power-down clamps add two devices to pd_switch and four to the core, and the V_LO rows
   changed the extracted device order, so every mismatch sample of ``drift_dc`` drew anew. In
   ``signoff sim signoff/derelax.toml drift_dc --corner tt`` of 2026-12-21 (commit 03c404c)
   samples 1 to 19 ran, with a drift sigma of 27.8 ppm/C over those 19, and sample 20 gave no
   value. At -40 C its operating point failed gmin stepping, source stepping and the transient
   fallback, and the sweep stopped with 'timestep too small' at the replica diode XDR2 near zero
   current (sweep point 0.51), the failure that 500 Newton iterations a point had cured for the
   earlier draws. The clamps are off while the core runs, so the new draw, not the clamps, is
   the suspect.

   The sweep began at -0.92 I0, where QB is nearly off and every current of its side is small
   at -40 C, and its operating point there had to be found from the nodeset alone. A copy of
   that sample's deck (2026-12-21) showed that 500 iterations for the operating point did not
   help, and that the same sample converged with the nodeset removed, and also from zero drive
   current with the nodeset in place, where the balanced core found its operating point
   without gmin stepping. Each temperature now sweeps in two halves that start at zero drive
   current and run out to -0.92 I0 and to +0.92 I0, and the post joins them. Sample 20 then
   gave the same thresholds and charging current with and without the nodeset (476.377 and
   -486.825 mV and 5.0354 uA at -40 C).
   On the core with the power-down clamps and the bias bank's separate units, samples 1 to 8
   gave the same drift to six digits from one whole sweep and from the two halves (155.622,
   220.277, 203.840, 157.998, 196.856, 168.338, 193.510 and 194.006 ppm/C, box figures of the
   DC drift, ``signoff sim signoff/derelax.toml drift_dc --corner tt`` of both decks,
   2026-12-21).

Drift window before the bias settled
   ``drift`` took its ten periods from the 4th CLK edge after enable. At tt the first periods
   after start-up run 450, 80 and 10 ppm long before they settle, so the window included the
   settling, and whether the first short pulse of start-up crossed the edge level moved the
   window by one period. Each temperature now runs 22 us, and the window holds the ten periods
   from the first rising edge after 9 us. The deck also prints how far the period moves across
   the window, and the post script refuses a window that moves by 20 ppm or more. The first
   deck took that from the window's first and last single periods, which scatter by up to
   20 ppm with the time steps while they mostly agree exactly. In the run of ``.ci/run`` of
   2026-12-21 (commit 1f9214e) that gave +21.6 ppm at the fast corner and -40 C, where a scratch
   run before the extracted capacitors were sorted had given +0.9 ppm. The deck now takes the
   mean periods of the window's two halves and scales their difference by 9/5 to the window's
   ends (since replaced by a fit of every edge; see "Period hops in the drift window"). In the run of ``.ci/run`` of 2026-12-21 (commit 4b87b2b) the largest such change was
   -18.4 ppm, at the slow corner and 10 C. ``supply`` takes its windows from the same 9 us.

Period hops in the drift window
   The project's CI run of commit 2b25f72 (same circuits and benches as 4b87b2b) ended with the
   spec check failed after 1,516 s. The part of its output on record does not name the row; on
   that machine the figures differ slightly from this one (``supply`` 0.00394 against
   0.00360 %/V at tt), and the row nearest its bound here was ``drift``'s window check, at
   -18.4 ppm against 20. Printing every edge of the window showed why: the simulated period
   hops by about 10 ps (9 ppm) now and then with the time steps, and with a 20 ns print step
   the hops ran one way for several periods. At the slow corner and 10 C, 19 edges from one
   such run gave window changes of up to 15 ppm over any 11 of them, and the halves' means
   gave -18.4 ppm where the window is settled (scratch runs of 2026-12-21). Two changes:

   - The deck prints the 11 edges of each window, and the post script fits a quadratic to
     them, so that every edge weighs in and not only the first, middle and last.
   - ``drift`` runs with a 2 ns print step and a 10 ns maximum step. At the slow corner and
     10 C over 19 edges the hops then alternate, and no 11 of them move by more than 1.1 ppm,
     in the same 173 s of run time. A 10 ns maximum step alone (20 ns print step) still gave
     +13.9 ppm there in a whole ``drift`` run.

   A whole ``drift`` run at the slow corner with both then moved the window by 6.6 ppm at most
   (60 C), and one at the fast corner by 3.0 ppm (scratch runs of 2026-12-21). The slow
   corner's figure stayed at 18.10 ppm/C against the run with the 20 ns print step.

   To show that the figure is the circuit's and not the simulator's, ``drift`` at tt was run
   twice on the extracted core from the same netlists (2026-12-21): with the sign-off settings
   it gave 6.96 ppm/C, and with ``tight=1`` (reltol 1e-5 and a 10 ns maximum step) 8.05 ppm/C.
   The tighter run's frequencies sit about 380 ppm lower at every temperature, and its box
   drift differs by 1.09 ppm/C. In both runs the window's period moved by 6 ppm at most. The
   tight run takes about 36 minutes of one core, beyond the tool's run limit, so it was run
   from its deck by hand. Both runs predate the finer steps below: ``tight=1`` now halves the
   bench's 10 ns maximum step to 5 ns, and was not rerun.

   The clean-clone run of ``.ci/run`` of commit 4c83692 (2026-12-22, the tail-line clamp)
   passed, but ``drift`` at the fast corner moved its window at -40 C by +19.3 ppm, against
   the 20 ppm its post script allows: single edges stood up to 50 ps off the straight line
   through the window, where tt stayed within 8 ps and slow within 24 ps. The same hops had left the
   fast windows at -30 and -25 C unsettled in the grid at the sign-off tolerance. Their size
   follows from the tolerance: the capacitor ramps at about 2 mV/ns, and the 0.1 mV that
   reltol 1e-4 allows on a 1 V node is 50 ps of an edge. Runs of that deck at -40 and -30 C
   (fast corner, 2026-12-22, one core each, six at a time):

   =====================================  ==============  ==============  ===========
   settings                               window, -40 C   window, -30 C   run time
   =====================================  ==============  ==============  ===========
   reltol 1e-4, 10 ns steps (as in CI)    +19.3 ppm       +21.6 ppm       350 s
   reltol 1e-4, 5 ns steps                -34.9 ppm       -31.4 ppm       387 s
   reltol 1e-4, 3 ns steps                -9.1 ppm        -0.7 ppm        409 s
   reltol 5e-5, 10 ns steps               +0.7 ppm        +1.2 ppm        427 s
   reltol 2e-5, 10 ns steps               -0.4 ppm        +1.2 ppm        522 s
   =====================================  ==============  ==============  ===========

   Shorter steps do not quiet the hops; a tighter reltol does. The hops are the simulated
   period's: in the same run at -40 C the capacitor voltage's zero crossings stood up to 54 ps
   off the straight line, as the CLK edges did. At reltol 5e-5 a maximum step of 20 or 40 ns
   saved no time (417 and 407 s against 405 s for -40 and 85 C), since the steps are set by the
   error control and not by the bound. ``drift`` now runs at reltol 5e-5 with 10 ns steps, for
   about 20% more run time, and ``tight=1`` still takes 2e-5 and 5 ns steps. The whole
   ``drift`` at the fast corner then moved no window by more than 3.2 ppm and gave 4.87 ppm/C
   (4.88 from the bench's six temperatures in the grid at 2e-5, 5.26 at 1e-4), in 21.8 minutes
   beside two other simulations (``signoff sim`` of 2026-12-22). The frequency
   at -40 C moved from 1.099948 to 1.099691 MHz (-234 ppm) with it, as every tighter run has
   lowered the absolute frequency; the drift figures take only differences.

   Two cheaper ways were tried and dropped. Setting ``option reltol=5e-5`` after a ``stop when
   time=8u`` and resuming did not give the whole tight run's window: at -40 C it moved by
   -12.5 ppm with edges 31 ps off, and the frequency stayed near the reltol 1e-4 value, so the
   tighter tolerance did not take effect the way a whole run at it does. ``option trtol=1``
   (at reltol 1e-4) gave no CLK edge in 23 us at -40 and -30 C, with about 500 time points in
   all; why was not looked into.

DC drift against transient drift
   ``make drift-dc-check`` runs ``drift`` and ``drift_dc`` on the same eight mismatch samples
   (``bench/drift_check.toml``). On 2026-12-21 (commit 4c97eb2, the final core of that day) it
   gave the box figures below.

   ======  =================  ==========
   Sample  Transient (ppm/C)  DC (ppm/C)
   ======  =================  ==========
   1       8.0                190.5
   2       21.9               157.8
   3       6.9                176.0
   4       54.9               127.6
   5       46.2               134.1
   6       13.6               168.8
   7       5.1                188.6
   8       15.6               165.6
   ======  =================  ==========

   The DC figure leaves out the switching delay, which takes f down by about 185 ppm/C, so the
   transient drift is about the DC drift less 185 ppm/C. A box figure has no sign, so a sample
   whose transient drift lies just below zero folds onto one just above it. Over these samples
   that gave a transient sigma of 18.8 ppm/C against 23.1 ppm/C from DC. With signs the
   transient sigma is about 22.5 ppm/C.

   Both post scripts now also print ``drift_slope_ppm_per_c``, the least-squares slope of f
   over temperature divided by the mean f, with its sign, and the check compares those slopes.
   The table above predates the V_HI offset of commit 5b81cea and the layout since.

   On the present core (commit 6ae3b9a, 2026-12-21, run as ``signoff sim bench/drift_check.toml
   drift drift_dc --corner tt -j 2`` and ``python3 -m derelax.drift_check --samples 8``, the
   target's commands with two jobs instead of four, beside a CI run), the signed slopes are:

   ======  =========================  ==================  ==================
   Sample  Transient slope (ppm/C)    DC slope (ppm/C)    Difference (ppm/C)
   ======  =========================  ==================  ==================
   1       -26.0                      +155.6              -181.6
   2       +29.0                      +220.2              -191.2
   3       +17.6                      +203.7              -186.2
   4       -23.4                      +157.9              -181.3
   5       +15.2                      +196.8              -181.5
   6       -13.1                      +168.3              -181.4
   7       +8.8                       +193.4              -184.6
   8       +7.2                       +193.9              -186.7
   ======  =========================  ==================  ==================

   The sigma is 20.3 ppm/C from the transients and 23.1 ppm/C from DC, and the difference is
   -184.3 ppm/C with a spread of 3.6 ppm/C (correlation 1.00): the switching delay takes the
   same share from every sample, so the DC sweeps rank and spread the samples as the transients
   do, and the DC sigma of the sign-off row lies about 3 ppm/C above the transient one. Four of
   the eight samples drift down with temperature, which the box figures had folded upward.
   The drift runs took about 12 minutes each and the DC samples about 4.5.

Mismatch draws of two benches
   The kit draws each device's mismatch in netlist order, so the clock load that ``drift``
   instanced before the circuit shifted every draw of the circuit against ``drift_dc``, where
   the same seed then gave other devices. The load now follows the circuit, so that a sample of
   ``drift`` and the same sample of ``drift_dc`` hold the same bias chain and core.

Mismatch draws after the tail-line clamp
   In the clean-clone runs of commits 4c83692 and dbd37ab, the first runs with the tail-line
   clamp in pd_switch, the sigma of ``drift_dc`` over its 20 samples rose from 20.2 to 37.2 ppm/C,
   against the 40 ppm/C the specification allows. The kit draws each device's mismatch in
   netlist order, and the clamp sits in pd_switch ahead of the bias chain and the core, so
   every later device drew another value: the 20 samples are another 20. A scratch copy with
   the clamp moved to the end of the fold deck, where every other device keeps its draw, gave
   each sample's drift within 0.001 ppm/C of the run of 6ae3b9a and a sigma of 20.16 ppm/C
   (``signoff sim`` of 2026-12-22, 20 samples at tt). The clamp itself therefore moves no
   sample; the two sigmas are two estimates from 20 samples each. Pooled, the 40 samples give
   29.6 ppm/C; 20 samples of a spread of 29.6 ppm/C come out above 40 about once in 70 sets
   (chi-square with 19 degrees of freedom). The row is met, with less room than the first set
   of draws showed.

Power-down current after the operating-point change
   With the operating point in power-down, a scratch run of ``pd`` at tt and 85 C gave 5.5 nA,
   and taken running and powered down at 50 ns, the CI run of 2026-12-20 gave 18.4 nA from 8 to
   10 us. Neither was settled. When EN falls, the cell tail line NT in core_bias drains only
   through its own diode, so its five mirrors draw a VDDA current that falls about as 1/t, and
   the floating core nodes discharge through their junctions. In a 2 ms scratch run at tt the
   VDDA current was 174 nA 1 us after EN fell, 18.3 nA at 9 us, 3.8 nA at 100 us and 2.55 nA at
   2 ms. ``pd`` now runs 20 ms with steps of up to 100 us and averages from 10 to 20 ms, and it
   prints how far the second half of that window differs from the first. At 85 C that gave
   2.55, 1.88 and 6.68 nA at tt, slow and fast, each flat within 0.4% (scratch runs of
   2026-12-21, 12 to 16 s each).
   pd_switch has since grounded NT in power-down (see "Drift over a finer grid"), so the tails
   stop at once; the bench keeps its 20 ms for the floating core nodes.

Start-up after a long power-down
   ``startup`` enabled after 3 us of power-down, while a sleep clock is enabled after
   milliseconds. The bench now holds EN low for 1.05 ms, and the post script reads the enable
   edge from EN, so the enable time is set only in the deck. A first deck for the long run gave
   ngspice no maximum step after EN. Enabled after 2 ms at tt, the circuit before the power-down
   clamps (commit 2bb7a9c) then stopped with 'timestep too small' at the replica diode XDR2,
   2.28 us after EN. The steps had grown from 17 to 87 ns along a linear capacitor ramp, and the
   regeneration at the end of that ramp fell inside one step. The bench with the 3 us power-down
   held the step to 20 ns throughout, so it never met this. The same circuit after the same 2
   ms, with steps held to 20 ns from EN on, started and settled in about 3.4 us. The deck now
   takes long steps through the power-down and at most 20 ns from EN on. From 1.05 ms of
   power-down the clamped circuit settles in 3.16, 2.99 and 2.82 us at slow, tt and fast (runs
   of ``signoff sim`` of 2026-12-21 on the clamps alone, commit cd6ef4c), and in 3.17, 3.00 and
   2.82 us with the V_LO stack about the pair (commit 03c404c).

Breakpoints of a pulse source
   A maximum step in ``tran`` holds for the whole run, so the start-up deck puts breakpoints
   after EN instead. A pulse source with a 20 ns period starting at EN set no breakpoints past
   its first period in ngspice 45, and the steps grew to 187 ns in a scratch deck. A PWL source
   repeated from EN (``r=``) sets one at every corner, and it drives only its own resistor.

Model
-----

Range 2 in the model
   In range 2 the model takes C_eff = C + C2 and the period 2 C_eff V_sw / I + 4 t_d2 I_mid / I
   - 4 R C2^2 / C_eff, where the last term is the time lost while C2 lags the emitters through
   the gates' resistance R. The bench takes C2 from the running core's ramp rate, R from the lag
   of C2's plates behind the emitters near each end of the ramp (at -40, 27 and 85 C and at both
   supply ends), and the range-2 delay from what the ramps leave of the period. One range-2 fold
   at 27 C gives the step that the switched units add to the thresholds, scaled with absolute
   temperature onto range 1's; at tt this came within 0.16 mV of range-2 folds measured at -40
   and 85 C (scratch runs of the model bench, 2026-12-22) and saved the cold fold, the slowest run
   of the bench. A range-2 point over four periods cost about five range-1 points, so its window
   holds two periods, and the bench compares four points in each range.

Delay scaled with absolute temperature
   The first model bench measured the switching delay once, at the corner's own temperature,
   and scaled it with absolute temperature, as a regeneration time set by the thermal voltage
   would be. At tt the model then missed the whole circuit by up to 0.56% (scratch run of the
   ``model`` bench, 2026-12-21), low at -40 C and high at 85 C. The delay that the core gives
   rises faster than that (7.35, 10.26 and 12.92 ns at -40, 27 and 85 C, where absolute
   temperature would give 7.97 and 12.24 ns at the ends). The bench now runs the core at each
   of the three temperatures and the model interpolates the measured delays. In scratch runs of
   the same day the largest error then fell to 0.32% at tt, 0.35% at slow and 0.29% at fast,
   with the model slowest against the transistors at code 127.

Fold sweeps in two windows
   Sweeping only the steps around each fold (160 of the 500 points) took longer than the whole
   sweep, 152 s against 89 s at -40 C, because the second window starts from a fresh operating
   point that needs gmin stepping. The model bench kept the whole sweep until its first point
   failed (Fold operating point in another element order); it now pays for the second
   operating point, about 20 s a fold.

Ramp rate across a window edge
   The capacitance is the charging current over the capacitor's ramp rate. Measured from the
   first crossing of each level after 6 us, the two crossings could fall in different ramps,
   which gave a negative rate. The upper crossing is now taken after the lower one.

Parameters of another tree
   The logic bench judges the search against the parameter files in ``model/params``, which
   ``make model-params`` copies from one run of the model bench. After a change to the DAC or
   the core the logic row would still pass against the old plant, because benches share no
   results. The model bench now writes into each parameter file the sha256 digest of the
   sources it simulated (``derelax/digest.py`` lists them once: the netlists, the layout
   scripts and the model bench's decks and their includes), and refuses to write the file if
   that digest changed during the run. ``make model-params`` refuses a run whose digest differs
   from the tree's, and the logic bench stops before it compiles, naming ``make model-params``,
   when any parameter file's digest differs from the tree's.

Committed parameters in CI
   The model bench in CI took about 80 minutes of one core a corner, most of it in the block
   simulations that write the parameters (running core, folds, DAC sweeps), which are the same
   simulations of the same sources whenever the digest matches. CI's bench now takes the
   committed file of its corner from ``model/params``, refuses it (and fails) unless it names
   the digest of the tree, and compares the model with the eleven whole-circuit points alone.
   ``make model-run`` runs the bench with ``--characterise`` at every corner
   (``bench/model_params.toml``), which simulates the blocks, writes fresh parameters and
   compares them with the same points; ``make model-params`` copies them. A change to any
   source of the digest therefore stops CI's model and logic benches until both are run.
   The points' windows hold two periods where they held four: the period repeats to a few ppm
   once the bias has settled, against the 1% that the model must meet.

Points between the calibration points
   Every whole-circuit point of the model bench sat at -40, 27 or 85 C and at 3.0 or 3.6 V,
   where the parameters are measured, so the interpolation over temperature and supply was
   never compared with the transistors. Two points now lie between them: code 32 at -5 C and
   3.45 V, and code 96 at 55 C and 3.15 V. The model bench was run at each corner with
   ``python3 -m derelax.model_bench --jobs 2`` through ``signoff sim`` (tt on commit 95f6418,
   slow and fast on commit ebf3cef, 2026-12-21, the same sources):

   ======  =================  =================  ========  ===============  ===============
   Corner  Code 32, -5 C      Code 96, 55 C      err_pct   Added CPU        CPU of the run
   ======  =================  =================  ========  ===============  ===============
   tt      -0.079%            -0.165%            0.317%    451 s            2,323 s
   slow    -0.084%            -0.171%            0.349%    265 s            1,770 s
   fast    -0.055%            -0.132%            0.287%    266 s            1,876 s
   ======  =================  =================  ========  ===============  ===============

   The interior errors lie between those of their neighbours at the calibration points, and
   the largest error is still at code 127 and -40 C. The five old points and the parameters
   came out unchanged. The tt run shared the machine with more than eight other simulations,
   which explains its longer times. With the simulations of the slow and fast runs placed
   three at a time, longest first, the bench's time rises from about 9.2 to 10.8 minutes, and
   with two at a time from 13.3 to 15.5 minutes. The runs used a scratch configuration that
   includes ``signoff/derelax.toml`` and adds a bench whose command passes ``--jobs 2``, which
   ``signoff sim`` accepts.

Fold operating point in another element order
   The clean-clone CI run of commit a81509f failed one row: the model bench at tt gave no
   value, because ``fold_27_3.6`` failed its operating point at the sweep's first point, the
   end of -4.6 uA (dynamic and true gmin stepping, source stepping and the transient fallback
   all failed, 'timestep too small' at XDR2). The same deck had converged in the model run of
   the same commit outside CI. The two extracted netlists held the same 334 wiring capacitors
   in another order: Magic lists them, and the two nets of each, in no fixed order, and the
   order of the elements changes the solver's pivots. The model's fold deck still swept from
   the end, as drift_dc did before it was mended (Fold sweep from the off side). It now sweeps
   from zero drive current to each end in two halves, as drift_dc does, and the model bench
   joins the halves. With CI's own netlist the mended deck (scratch run of 2026-12-21) converged at both halves' first
   points (dynamic gmin stepping) and gave thresholds of +/-471.710 mV and 5.0141 uA. The
   extraction now sorts the two nets of each capacitor and the capacitors, so that the same
   drawing gives the same netlist from run to run (two extractions of commit 72cbd92 compared
   equal). Each
   half's operating point costs about 9,600 Newton iterations (20 s) in dynamic gmin
   stepping, from the old hint and from one at the balance point alike; options that skip or
   shorten the stepping (more first iterations, spice3 gmin stepping, source stepping, KLU)
   did not converge or did not save iterations.
