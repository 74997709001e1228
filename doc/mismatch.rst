Mismatch beyond CI
==================

CI runs lin with ten mismatch samples a corner on sign-off's fixed seeds. ``make mismatch`` runs
thirty a corner on seed 7, which CI does not use:

::

   signoff sim signoff/wesel.toml lin --samples 30 --seed 7 -j 2 --out build/mismatch

The run below was made on 2026-12-25 on the schematics with estimated wire loads (the buffer with
its pair at eight units a side and Cc at 2.9 pF, before the drawn core had its layout keys), 90 runs
in all, about 70 minutes on two cores. Limits are the specification's, and offset_spread is the
project's own row.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - INL, worst of 30 samples (LSB)
     - at most 1
     - 0.143
     - 0.140
     - 0.166
   * - DNL, worst of 30 samples (LSB)
     - at most 0.5
     - 0.254
     - 0.254
     - 0.259
   * - buffer offset V(OUT) - V(lad) at code 128, one sigma (mV)
     - at most 0.7
     - 0.546
     - 0.561
     - 0.548
   * - the same, range of 30 samples (mV)
     -
     - -1.14 to 1.08
     - -1.10 to 1.23
     - -1.27 to 0.87
   * - endpoint offset, range (LSB, reported)
     -
     - -0.19 to 0.28
     - -0.25 to 0.30
     - -0.17 to 0.29
   * - gain error, range (LSB, reported)
     -
     - -0.089 to -0.065
     - -0.092 to -0.003
     - -0.143 to -0.118
   * - pair source-drain voltage at code 3, lowest (V)
     -
     - 0.726
     - 0.661
     - 0.778

Every sample met INL and DNL. The worst INL and DNL both came from sample 70022 at fast_hot. The
offset spread over these thirty samples is lower than the 0.67 mV to 0.69 mV that a buffer-only deck
gave over thirty other draws (see the design failure note on the buffer's random offset), which is
within the scatter of a thirty-sample estimate of sigma.
