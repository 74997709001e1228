Sequencer co-simulation edges and ticks
=======================================

Two faults stopped the whole-macro benches once the sequencer ran in Icarus through d_cosim.

With 0.2 ns or 1 ns dac-bridge edges into the std-cell drivers, the first code load ended in a
time step too small inside a shifter latch. The bridges now have 5 ns edges, which the std cells
sharpen before the level shifters.

With a 1 ps Icarus tick, ngspice backing up by 0.26 ns after a clock event was reported as a time
reversal in the Icarus shim, which voids the run. The co-simulated sequencer is built with a 1 ns
tick (a timescale command file in the Makefile), and the RTL carries no timescale of its own.

A third fault voided a shortened testpath run at slow_cold with a time reversal at 49 us. When a
sequencer output lands inside an analog step, d_cosim cuts the step back to it. If that shorter step
is then rejected, ngspice backs up by 7.5 ns, past Icarus's time, which the 1 ns tick does not
absorb. The earlier decks had the same exposure and had not met it. Every deck now gives its seq_rtl
model a delay of 25 ns, more than the 20 ns largest step of any sequencer deck, so that each output
passes straight through. The testpath figures at slow_cold were unchanged to the last printed digit.
