Precharge step current dipping OUT
==================================

With the precharge resistors on the OUT side of their gates, the entry bench still moved OUT by
0.465 LSB at slow_cold when the first precharge gate closed (2.07 us, about 70 ns after test entry).
A copy of the deck that measured each step on its own gave 0.40 LSB when the second gate closed
(122.09 us). The gate edge charge was not the cause. Each switch pulls the
far end of its resistor to ATEST within a few nanoseconds, so OUT must suddenly supply about 3 uA at
slow_cold, with ATEST at 0 V on the first step and 43 mV low on the second. For the first 20 ns the
buffer answers only with its driver's transconductance, and OUT dipped by 2.1 mV.

The path gates' filter (100 kohm into 0.3 pF on each gate line) was tried first on both precharge
gates. In copies of the entry deck that drove the enables directly, the dips at slow_cold were 0.45
and 0.31 LSB. The first step's NMOS has its source at 0 V and turns on low on the filtered edge,
where the edge is steepest, so its current still rose within nanoseconds. Filters of 240 ns and
300 ns left 0.34 and 0.23 LSB on that step.

Fix: Rpre1 is split into two equal halves, Rpre1a and Rpre1b, with a 1 pF cap_cmim (Cpre1) from the
tap to VSSA. The current drawn from OUT then ramps in with the tap's time constant of about 80 ns,
whatever the switch does. For the 11 kohm second step the same ramp would need about 20 pF, so its
gate lines get a 1 Mohm rhigh into 0.3 pF instead (about 300 ns). That filter works on the second
step because its NMOS turns on near the top of the edge, with its source at ATEST.

The copies of the entry deck gave 0.066 and 0.056 LSB at slow_cold with both changes. The entry bench
(sim, 2026-12-25) then gave these largest movements of OUT during each step:

.. list-table::
   :header-rows: 1

   * - corner
     - first step
     - second step
   * - slow_cold
     - 0.068 LSB
     - 0.058 LSB
   * - tt
     - 0.031 LSB
     - 0.031 LSB
   * - fast_hot
     - 0.025 LSB
     - 0.030 LSB
