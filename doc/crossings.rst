Crossings
=========

The sign-off corners pair slow devices with slow passives, the low supply and the cold end, and
fast devices with fast passives, the high supply and the hot end. The specification's ranges
also allow the crossings below, where each block's shortest bench is run once outside CI with
``make crossings``. The configuration ``bench/crossings.toml`` holds the corners and the rows,
which are the project's own. Every run simulates the extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives and npn13G2
     - VDDA
     - Temperature
   * - slow_cold_bcs
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs
     - 3.0 V
     - 85 C
   * - fast_cold_high
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - slow_hot_high
     - ss
     - wcs
     - 3.6 V
     - 85 C

Results
-------

``make crossings`` on commit 4c97eb2 (2026-12-21) gave the figures below, and every row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_bcs
     - fast_hot_low
     - fast_cold_high
     - slow_hot_high
   * - mid-code frequency (MHz)
     - 0.80 to 1.33
     - 1.0891
     - 1.0885
     - 1.0925
     - 0.8934
   * - largest VCE of any npn13G2 (V)
     - at most 1.2
     - 1.035
     - 1.117
     - 1.115
     - 1.158
   * - least VCE of a follower or clamp while conducting (V)
     - at least 0.1
     - 0.165
     - 0.422
     - 0.221
     - 0.449
   * - emitter-sink margin (mV)
     - at least 0
     - 210.5
     - 124.2
     - 226.9
     - 106.9
   * - start-up (us)
     - at most 5
     - 2.67
     - 3.62
     - 2.60
     - 3.12
   * - power-down current (nA)
     - at most 100
     - 1.48
     - 4.20
     - 2.01
     - 2.40
   * - non-monotonic DAC steps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - DAC span at code 0 and 127 (%)
     - beyond -25 and +25
     - -26.64, +26.24
     - -26.61, +26.22
     - -26.64, +26.22
     - -26.62, +26.22

The mid-code frequency stays where the DAC can still reach 1 MHz. Slow devices with fast
passives run as fast as fast devices at 3.0 V (1.089 MHz), because the timing capacitor and
the npn13G2 set the frequency and the MOS devices only bias them.

The first run of ``make crossings``, on commit 056f3c8, missed one row. The follower FA
reached a VCE of 1.214 V at slow_hot_high, over the 1.2 V that the specification allows at
3.6 V. The follower's collector sits one cascode VGS under the GQ line, which a diode in
core_bias sets above RQ. That diode is now 10 um wide instead of 5 um, which lowers GQ, and
the run above gives 1.158 V there. At the slow corner and 3.0 V the clamps then conduct with
0.144 V instead of 0.157 V. The case is kept as the row ``vce_max_slow_hot`` of
``signoff/derelax.toml``, which runs ``osc`` at ss, 3.6 V and 85 C in every sign-off run.

Drift at two crossings
----------------------

The drift compensation balances the switching delay against the offsets of the translinear
cells, and both move with the devices and the timing capacitor. ``make drift-crossings`` runs
``drift`` at slow_cold_bcs (slow devices against fast passives at 3.0 V) and at fast_hot_low
(fast devices at 3.0 V). The deck sets its own six temperatures from -40 to 85 C, so only the
corner's devices, passives and supplies count. The row is the specification's drift limit of
150 ppm/C. Each run takes about 12 minutes of one core.

``make drift-crossings DRIFT_CROSSINGS_JOBS=1`` on commit a81509f (2026-12-21, the present core,
one run at a time beside a clean-clone CI run) gave both corners a value, with every window
settled:

.. list-table::
   :header-rows: 1

   * - Crossing
     - f at -40, -15, 10, 35, 60, 85 C (MHz)
     - Box (ppm/C)
     - Signed slope (ppm/C)
     - Largest period change across a window
   * - slow_cold_bcs
     - 1.09661, 1.09689, 1.09709, 1.09721, 1.09727, 1.09714
     - 4.82
     - +4.09
     - -7.7 ppm (-15 C)
   * - fast_hot_low
     - 1.09950, 1.10019, 1.10035, 1.10046, 1.10046, 1.10033
     - 6.95
     - +5.21
     - +4.7 ppm (35 C)

Both lie well inside the 150 ppm/C limit and beside the sign-off corners' 9.0, 17.6 and
5.2 ppm/C. The frequency at both crossings is 1.097 to 1.100 MHz at mid-code, inside the DAC's
reach of 1 MHz.
