* the 10-bit sequencer RTL in Icarus, clocked and driven by the tester's pins as digital events.
* Each deck names its build in its own seq_rtl model with a 25 ns output delay. d_cosim cuts an analog
* step back to any output that lands inside it, and if ngspice then rejects that shorter step it backs
* up past Icarus's time and stops on a time reversal, so the delay must stay above the largest step
* (20 ns).
* The dac bridges have 5 ns edges into the std-cell drivers, so the level shifters see real edges.
* With 1 ns bridge edges a shifter latch stopped the run with a time step too small.
.model seq_clock d_osc cntl_array = [-1 1] freq_array = [50meg 50meg] duty_cycle = 0.5
.model seq_in adc_bridge in_low = 0.4 in_high = 0.8
.model seq_out dac_bridge out_low = 0 out_high = {vddd} t_rise = 5n t_fall = 5n

aseq_in [rst_n_a k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 test_en_a strobe_a sel_lad_a]
+ [rst_n q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 test_en strobe sel_lad] seq_in
aseq [clk rst_n q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 test_en strobe sel_lad]
+ [s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 s_pre1 s_pre2 s_buf s_lad] seq_rtl
aseq_out [s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 s_pre1 s_pre2 s_buf s_lad]
+ [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 e_pre1 e_pre2 e_buf e_lad] seq_out

vclock_control clock_control 0 0
aclock clock_control clk seq_clock
xkeys code k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 vddd code_keys10
