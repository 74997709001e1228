Supply-current bench slowed by its code ramps
=============================================

Wesel10's idd bench first held codes 0, 512 and 1023 for 20 us each and moved the code voltage
between them in 10 ns. The behavioural code lines (benches/code_lines10.inc) follow that voltage
through every code on the way, so the low bits toggled hundreds of times inside each ramp and the
simulator stepped through every toggle into the std-cell drivers. The run took 13 minutes at tt for
a 60 us transient, while the AC benches of the same netlist took seconds. Wesel's idd deck had the
same ramps through benches/code_bits.inc.

Fix: both decks step the code in 1 ps, which the simulator takes as one edge, and hold each code
8 us, read over its last 3 us. Wesel10's deck then gave 267.8905, 267.8226 and 267.7245 uA at codes
0, 512 and 1023 at tt in 95 s, the same to 0.1 nA as the 20 us holds, and Wesel's gave 267.9 uA at
tt as its 20 us holds had (``signoff sim ... idd --corner tt --samples 0``, 2026-12-26).
