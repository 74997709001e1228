Crossings of the specification's ranges
========================================

The corners of the specification move process, supply and temperature together. The crossings
below take one of them against the other two, and the passives against the transistors, because
the buffer's phase margin, the bias current and the ladder's resistance each move with a different
one.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - res and cap
     - temperature
     - VDDA
     - VDDD
   * - slow_cold at 3.6 V
     - ss
     - wcs
     - -20 C
     - 3.6 V
     - 1.08 V
   * - fast_hot at 3.0 V
     - ff
     - bcs
     - 105 C
     - 3.0 V
     - 1.32 V
   * - ss_bcs_cold
     - ss
     - bcs
     - -20 C
     - 3.0 V
     - 1.08 V
   * - ff_wcs_hot
     - ff
     - wcs
     - 105 C
     - 3.6 V
     - 1.32 V

The two supply crossings are the corners of signoff/wesel.toml with ``--at vdd=...``. The passive
crossings need corners of their own, which crossings/wesel_crossings.toml adds beside the macro's
configuration, outside signoff/, so that CI does not run them. ``make crossings`` runs each block's
shortest bench there: stab, psrr, settle and startup for the buffer and bias, lin for the ladder and
shifters, ladder_entry for the test mux, and pairsat, which reads the input pair's saturation
voltage from device probes on the schematic.

Results
-------

Every figure below comes from ``make crossings JOBS=3`` on the schematics with estimated wire loads
(commit of the resized buffer, pair at eight units a side and Cc of 2.9 pF, 2026-12-25), without
mismatch. Each row's limit is the specification's, or the project's own where marked. Every row was
met at every crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold 3.6 V
     - fast_hot 3.0 V
     - ss_bcs_cold
     - ff_wcs_hot
   * - psrr_100k (dB)
     - at least 36
     - 44.1
     - 44.9
     - 45.0
     - 43.5
   * - psrr_1m (dB, stretch)
     - at least 20
     - 24.2
     - 24.9
     - 25.0
     - 23.8
   * - pm (deg)
     - at least 55
     - 79.3
     - 63.9
     - 62.5
     - 78.6
   * - pm_test (deg)
     - at least 45
     - 79.8
     - 66.1
     - 65.9
     - 79.3
   * - unity gain at codes 128 and 252 (MHz, own)
     - at least 7
     - 16.9
     - 11.6
     - 8.5
     - 17.9
   * - settling to 0.5 LSB (ns)
     - at most 1000
     - 518
     - 671
     - 651
     - 628
   * - overshoot (mV, own)
     - at most 120
     - 6.8
     - 15.3
     - 8.6
     - 13.7
   * - start-up (us)
     - at most 10
     - 0.012
     - 0.007
     - 0.007
     - 0.012
   * - code and test gates after VDDA ramps with VDDD at 0 V (own)
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - INL without mismatch (LSB)
     - at most 1
     - 0.029
     - 0.051
     - 0.038
     - 0.069
   * - DNL without mismatch (LSB)
     - at most 0.5
     - 0.020
     - 0.040
     - 0.032
     - 0.026
   * - pair source-drain voltage at code 3 (V, own)
     - at least 0.25
     - 0.80
     - 0.67
     - 0.66
     - 0.79
   * - OUT movement at the ladder-path change (LSB, own)
     - at most 0.5
     - 0.248
     - 0.200
     - 0.203
     - 0.244
   * - pair margin above saturation at code 3 (V, own, pairsat)
     - at least 0.05
     -
     -
     - 0.566
     - 0.616

pairsat also ran at the three corners and read 0.602 V at tt, 0.566 V at slow_cold and 0.614 V at
fast_hot, with a saturation voltage of at most 0.201 V, which sets the 0.25 V of the pair_headroom
row that lin carries in CI. stab at ff_wcs_hot with VDDA 3.0 V, a point beyond the four crossings,
gave 74.0 deg at 10.6 MHz.

The lowest phase margins are at the fast, hot, low-supply crossing (63.9 deg) and at ss_bcs_cold
(62.5 deg), where the bias current is lowest against a small Cc. Before the buffer was resized, stab
read 49.2 deg and 51.5 deg at those two crossings, as the design failure note on the mirror pole
records.
