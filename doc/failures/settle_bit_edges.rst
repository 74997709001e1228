Settle stopped at fast_hot on ideal bit edges
=============================================

With the resized buffer, a scratch settle run at fast_hot stopped at the falling code edge (7 us) with
a time step too small at a ladder resistor's internal node. The code reached the std-cell drivers
through behavioural sources with floor(), whose outputs jump with no edge at all.

Fix: settle drives the eight bits from one source with 1 ns edges, as lin does, so the std-cell
drivers see real edges. The same run then finished at fast_hot and at the four crossings.
