Code-0 rest level above code 1 in Wesel10
=========================================

Wesel10 shares Wesel's buffer, whose rest switch holds the driver's gate at code 0 so that OUT
rests a few millivolts above VREFL. Wesel's code 1 is 4.69 mV, so that level sits below it. Wesel10's
code 1 is 1.17 mV, and settle10 (no mismatch, schematic runs of 2026-12-26) found OUT resting at
code 0 above code 1 at every corner. OUT therefore falls on the step from 0 to 1, and the transfer
is not monotonic there.

At code 1 the driver is deep in triode, so the loop's bandwidth is low and OUT creeps down to its
level with a time constant of about 2 us. The settling time of that step to 0.586 mV depends on how
long code 1 is held, because the final level is read at the end of the hold. The bench holds code 1
for 7 us, which keeps its level within 0.03 LSB of a 16 us hold at every corner. A copy of the bench
with code 1 held for 16 us gave the longer times below.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 rest level
     - code 1 level after 16 us
     - 0 to 1, code 1 held 7 us
     - 0 to 1, code 1 held 16 us
   * - slow_cold
     - 2.86 mV
     - 1.43 mV
     - 985 ns
     - 1071 ns
   * - tt
     - 3.13 mV
     - 1.60 mV
     - 986 ns
     - 1050 ns
   * - fast_hot
     - 3.61 mV
     - 2.18 mV
     - 915 ns
     - 952 ns

Every other step into or out of code 0 settled within 559 ns (0 to 12 at fast_hot), and the
full-scale row is not affected (at most 397 ns). Held long enough, the step from 0 to 1 misses the
1000 ns that Wesel's settle_code0 row allows, at tt and slow_cold. The rest level is a value of the
shared buffer, and any change to it must keep it below Wesel's code 1.

Fix: not made yet. The candidate is a rest level below Wesel10's code 1 at every corner, which
Wesel's rows must then be run against. The item stands in signoff/pending (wesel10_code0_rest).
