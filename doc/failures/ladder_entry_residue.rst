Ladder gate closing on the precharge residue
============================================

The first sequencer closed the ladder gate straight after the second precharge step when sel_lad
was high, and the ladder gate then pulled lad, and OUT with it, 90% of the way to ATEST. ATEST
rested 0.34 LSB below OUT at the end of the precharge in the slow_cold waveform, and lad sat
0.25 LSB above OUT at fast_hot without mismatch, so the gate saw both. A copy of the entry deck at
fast_hot with sel high, the first sequencer and the first test mux moved OUT by 0.456 LSB at
128.17 us.

Fix: the buffered path always follows the precharge. It stays closed for at least 50 clocks, so
ATEST settles through the isolation resistor to within the tester load's drop (0.07 LSB) of OUT, and
a high sel_lad then moves to the ladder path by an ordinary path change. The same copy with the new
sequencer moved OUT by 0.275 LSB, at 129.2 us. That is the jump of lad, now driven by the buffer's
offset alone, followed by the tester's static drop on lad.

The ladder_entry bench starts from the settled buffered path and repeats the change alone. With
four mismatch samples (sim, 2026-12-25) it moved OUT by at most 0.248 LSB at slow_cold and 0.328 LSB
at fast_hot, and lad jumped by -0.063 LSB to -0.182 LSB at slow_cold and by -0.142 LSB to -0.323 LSB
at fast_hot. The entry bench prints the clocks from the buffered enable to the first ladder enable,
52 with sel high, and -599 with the first sequencer, which closed the ladder path first.
