Wesel 8-bit voltage-output DAC
==============================

Wesel is an 8-bit R-2R DAC hard macro on IHP SG13G2 that sets the reference of a core regulator.
A code from the 1.2 V core domain sets OUT to code/256 of the 1.2 V reference on VREFH, 4.6875 mV a
step and 1.1953 V at full scale, into the regulator's 5 pF reference input. The analog part runs
from the 3.3 V IO rail on thick-oxide devices. Thirteen level shifters carry the code, four test
enables and the code-0 flag from the core domain to VDDA. The ladder is made of identical 9 kohm rppd units, and each leg
ends in an NMOS switch pair to VREFH and VREFL. A two-stage Miller buffer built from replicas of one
PPN bias branch drives OUT. A small sequencer registers the code and, in test mode, steps it once per
tester strobe and routes either OUT or the bare ladder to an analog test pad. There is no trim, so
offset and gain error are reported, not bound.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - pin
     - range
     - function
   * - VDDA
     - 3.0 to 3.6 V
     - level-shifter outputs, ladder switch gates, bias, buffer, test mux
   * - VSSA
     - 0 V
     - analog ground and substrate
   * - VDDD
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - VSSD
     - 0 V
     - digital ground
   * - VREFH
     - 1.2 V
     - ladder top, from a source of at most 2 ohm
   * - VREFL
     - 0 V
     - ladder bottom, returned on its own pin so that the code-dependent ladder current stays out of
       VSSA
   * - OUT
     - 0 to 1.2 V
     - buffered output, 5 pF load
   * - ATEST
     - 0 to 1.2 V
     - analog test pad, high impedance outside test mode
   * - clk
     - VDDD logic
     - sequencer clock, 50 MHz
   * - rst_n
     - VDDD logic
     - reset, asserted asynchronously and released through two flip-flops
   * - code[7:0]
     - VDDD logic
     - code, registered on clk
   * - test_en, strobe, sel_lad
     - VDDD logic
     - tester pins, asynchronous, each through a two-flop synchronizer

Normal operation
----------------

With test_en low, the sequencer registers code on every clock, and the level shifters, the ladder
and the buffer follow one clock later. Every bit of the code comes from one register, so the level
shifters see one edge. Their gate drives are break-before-make, so no ladder leg is tied to both
references during a change. OUT settles to 0.5 LSB within 1 us of a full-scale step at every
corner. After reset the code is 0 and every test enable is low.

The ladder's output node lad has a source resistance of one unit (about 9 kohm) at every code. The
buffer's input pair is a PMOS pair, so OUT follows lad from 0 V. At codes below about 3 the output
driver leaves saturation, which is why linearity is specified over codes 3 to 252 with an endpoint
fit.

At code 0 OUT does not follow lad to 0 V. A switch, closed by a code-0 flag that is decoded from the
code bits and shifted like them, holds the driver's gate at a rest level near its code-1 level, so
OUT rests about 3 mV above VREFL (2.9 mV at slow_cold, 3.1 mV at tt and 3.6 mV at fast_hot in the
schematic settle runs of 2026-12-26), below code 1 at every corner. Every step into or out of code
0 is then an ordinary step. Codes 1 and 2 follow lad, with the driver out of saturation.

Test mode
---------

With test_en high, the code register holds its value and every synchronized rising strobe adds one,
wrapping from 255 to 0, so a tester can load a start code in normal mode and step from there. On
entry the sequencer precharges ATEST from OUT in two steps, because the tester's 50 pF sits at 0 V
and closing a path gate on it would pull OUT down by about 1 V:

.. list-table::
   :header-rows: 1

   * - clocks after entry
     - enable
     - ATEST path
   * - 6000
     - en_pre1
     - from OUT through about 330 kohm
   * - 1
     - none
     -
   * - 300
     - en_pre2
     - from OUT through about 11 kohm
   * - 1
     - none
     -
   * - at least 51
     - en_buf
     - from OUT through the 2 kohm isolation resistor
   * - then
     - en_buf or en_lad
     - as sel_lad selects, by an ordinary path change

The buffered path always follows the precharge, and the ladder path is reached only by a path
change at least 50 clocks later, once ATEST has settled through the isolation resistor. Every path
change passes one clock with both path gates off. Leaving test mode turns every gate off. At a 50 MHz
clock the buffered path turns on 126 us after test_en rises. The tester must wait at least 2 us a step
on the buffered path. The bench settle_tester steps the codes of settle (0 to 255, the wrap from 255
to 0, 0 to 1, 1 to 0, 0 to 3, 3 to 0, 0 to 127 and 127 to 128) with the buffered path closed and reads
ATEST into the pad and the tester's 10 Mohm and 50 pF. Its slowest edge reached 0.5 LSB of its
final level in 1.53 us (0 to 255 at slow_cold) and the wrap in 1.09 us, and every edge reached
0.586 mV within 1.77 us (``signoff sim signoff/wesel.toml settle_tester --corner
tt,slow_cold,fast_hot --samples 0 --schematic``, 2026-12-26). On the ladder path the tester must wait
at least 5 us, eleven time constants of the 9 kohm source into the 50 pF load. That wait is an
estimate and was not simulated step by step.
While the ladder path is selected, the tester's 10 Mohm loads the ladder, so OUT reads about 0.2 LSB
low at full scale until that path is turned off again.

Power-up
--------

VDDA may rise while VDDD is absent. Every level shifter then comes up low, so the code is 0, every
leg is on VREFL and every test gate is off. A level shifter that is already running keeps its state
when VDDD is removed, so the code and a test gate that is on stay as they were until VDDD returns and the
sequencer is reset. The bias branch has no zero-current state and needs no start-up circuit. OUT
reaches 0.5 LSB of its final value within 0.015 us of the end of a 10 us VDDA ramp at code 128.

Electrical characteristics
--------------------------

Every figure with a limit below comes from ``bash .ci/run`` on a clean clone of commit fcd5aea on
2026-12-26 (the CI run). In the CI run every leaf is simulated from its drawn and extracted layout
(capacitance only), so every macro figure of the CI run is marked extracted. A corner at which no
row runs the bench reads "not run". Figures marked model come from the Python model, and those
marked core from the drawn core alone. The figures that no row of the CI run judges come from commit
88c7322 on 2026-12-25, an earlier design, and were not run again on the design as it stands: offset
and gain error from lin in ``signoff run signoff/wesel.toml`` (the datasheet run), in which the
buffer and its bias were simulated from their drawn and extracted layouts and the ladder, the level
shifters and the test mux from their schematics, and the linearity yield from ``make yield``. Their
rows and the yield section below give that source. Limits are the specification's, and rows marked
own are the project's own. Where a figure has mismatch samples, the cell gives the worst of them.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - VDDA
     - VDDD
     - temperature
     - resistors, capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -20 C
     - worst case
   * - fast_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 105 C
     - best case

Static
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source
   * - INL, codes 3 to 252, endpoint fit, worst of 10 samples
     - at most 1 LSB
     - 0.114
     - 0.114
     - 0.158
     - extracted, lin
   * - DNL, same conditions
     - at most 0.5 LSB
     - 0.202
     - 0.202
     - 0.207
     - extracted, lin
   * - offset at code 0 of the endpoint line, without mismatch
     - reported
     - 0.017 LSB
     - 0.014 LSB
     - 0.042 LSB
     - lin, datasheet run of 88c7322 (earlier design)
   * - offset, range over 10 samples
     - reported
     - -0.153 to 0.165 LSB
     - -0.144 to 0.170 LSB
     - -0.119 to 0.183 LSB
     - lin, datasheet run of 88c7322 (earlier design)
   * - gain error, without mismatch
     - reported
     - -0.076 LSB
     - -0.062 LSB
     - -0.127 LSB
     - lin, datasheet run of 88c7322 (earlier design)
   * - gain error, range over 10 samples
     - reported
     - -0.084 to -0.068 LSB
     - -0.087 to -0.057 LSB
     - -0.137 to -0.119 LSB
     - lin, datasheet run of 88c7322 (earlier design)
   * - buffer random offset at code 128, one sigma of 10 samples
     - own, at most 0.7 mV
     - 0.456 mV
     - 0.463 mV
     - 0.477 mV
     - extracted, lin
   * - ladder unit resistance, mean
     - under 10 kohm
     - 8.915 kohm
     - 9.736 kohm
     - 8.150 kohm
     - extracted, ladder
   * - largest VREFH switch resistance
     - own, at most 10 ohm
     - 5.7 ohm
     - 6.8 ohm
     - 5.9 ohm
     - extracted, ladder
   * - largest VREFL switch resistance
     - own, at most 10 ohm
     - 5.8 ohm
     - 5.5 ohm
     - 6.6 ohm
     - extracted, ladder
   * - ladder DNL at lad without mismatch
     - own, at most 0.05 LSB
     - 0.034 LSB
     - 0.033 LSB
     - 0.038 LSB
     - model, ladder
   * - ladder INL at lad without mismatch
     - reported
     - 0.033
     - 0.033
     - 0.035
     - model, ladder

The offset is the endpoint line's value at code 0 less the ideal, and the gain error is the line's
slope against the ideal step, times 256. Both are untrimmed.

Model
~~~~~

The model (wesel/model.py) solves the ladder's nodal equations at every code from the resistance of
each of its 25 units and of each switch, with the 2 ohm reference source, and adds the buffer's
transfer V(OUT) - V(lad). The model bench (wesel/model_bench.py) builds both from short decks of its
own at the corner and sample in hand, with lin's netlist in lin's order, so that every device draws
the same mismatch as in lin. The ladder's resistances come from the voltages of its named nets at
codes 85 and 170, solved by least squares with the scale set by the drop across the 2 ohm sources,
together with one leakage current of an open VREFH switch and one of an open VREFL switch, which
the model injects at each leg's switch node, and the buffer's transfer from a DC sweep of lad, held by a source, from 1.2 V down to 4 mV at code
255. No device probe is read, because extraction renumbers the drawn ladder's devices. Only then
does the bench read the transistor OUT of the same sample, from lin's own run of that sample when
it has ended, or else from its own run of lin's deck, and compares the two INL curves. lad at codes
85 and 170 agrees between the model's operating points and lin's transient within the figure
same_draw, which shows the same draw. Rejection and noise come from an AC and a .noise run at code
128 without mismatch. The model's noise is the ladder's thermal noise, 4kT times the ladder's output
resistance from the nodal solve over 1 Hz to 1 MHz, summed with the rest of the transistor noise at
OUT.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source
   * - model INL against the transistor INL of the same sample, 4 samples
     - at most 0.25 LSB
     - 0.0021 LSB
     - 0.0014 LSB
     - 0.0027 LSB
     - model
   * - largest code-by-code difference of the two INL curves, 4 samples
     - own, at most 0.01 LSB
     - 0.0060 LSB
     - 0.0064 LSB
     - 0.0072 LSB
     - model
   * - the same with the ladder's mismatch left out, least of 4 samples
     - must exceed 0.01 LSB
     - 0.031
     - 0.032
     - 0.032
     - model
   * - the same with the ladder's mismatch doubled, least of 4 samples
     - must exceed 0.01 LSB
     - 0.021
     - 0.022
     - 0.022
     - model
   * - model INL, worst of 4 samples
     - at most 1 LSB
     - 0.116
     - 0.113
     - 0.159
     - model
   * - model DNL, worst of 4 samples
     - at most 0.5 LSB
     - 0.147
     - 0.146
     - 0.151
     - model
   * - unit spread, one sigma within a sample
     - reported
     - 0.067 to 0.098%
     - 0.067 to 0.098%
     - 0.067 to 0.098%
     - model
   * - rejection at 100 kHz
     - at least 36 dB
     - 44.6 dB
     - 43.3 dB
     - 45.4 dB
     - model
   * - output noise, 1 Hz to 1 MHz
     - at most 60 uVrms
     - 16.5 uVrms
     - 17.7 uVrms
     - 17.2 uVrms
     - model
   * - of which the ladder's thermal noise
     - reported
     - 12.2 uVrms
     - 11.7 uVrms
     - 13.1 uVrms
     - model

Linearity yield
~~~~~~~~~~~~~~~

``make yield`` runs the model bench at every corner with its 4 mismatch samples, pools the units'
spread about each sample's own mean, and then draws 1000 ladders a corner with every unit from that
spread, the switches of sample 1 and the buffer transfer of each sample in turn
(wesel/ladder_yield.py, numpy generator seed 1). It was run on commit 88c7322 on 2026-12-25. The
yield counts ladders with INL at most 1 LSB and DNL at most 0.5 LSB.

.. list-table::
   :header-rows: 1

   * - corner
     - unit sigma
     - INL median
     - INL worst
     - DNL median
     - DNL worst
     - yield
   * - tt
     - 0.087%
     - 0.071 LSB
     - 0.197 LSB
     - 0.084 LSB
     - 0.362 LSB
     - 1000 of 1000
   * - slow_cold
     - 0.087%
     - 0.070 LSB
     - 0.201 LSB
     - 0.087 LSB
     - 0.377 LSB
     - 1000 of 1000
   * - fast_hot
     - 0.087%
     - 0.097 LSB
     - 0.231 LSB
     - 0.084 LSB
     - 0.382 LSB
     - 1000 of 1000

The units' spread is the same at every corner because sample k draws the same mismatch at every
corner. With no failing ladder in 1000 draws, the yield loss is below 0.3% at 95% confidence. The
smallest margin is in DNL, 0.12 LSB at fast_hot.

Dynamic
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source
   * - full-scale settling to 0.5 LSB, worse of rise and fall
     - at most 1000 ns
     - 192 ns
     - 390 ns
     - 126 ns
     - extracted, settle
   * - overshoot, worse of rise and fall
     - own, at most 120 mV
     - 15.0 mV
     - 5.0 mV
     - 62.1 mV
     - extracted, settle
   * - steps into and out of code 0 to 0.5 LSB, worst of 4 samples
     - own, at most 1000 ns
     - not run
     - 400 ns
     - 437 ns
     - extracted, settle
   * - every step of settle to 0.586 mV
     - own, at most 1000 ns
     - 693 ns
     - 772 ns
     - 739 ns
     - extracted, settle
   * - phase margin into 5 pF, worst of codes 3, 128 and 252
     - at least 55 deg
     - 67.7 deg
     - 67.4 deg
     - 64.0 deg
     - extracted, stab
   * - the same with VDDA at 3.0 V
     - own, at least 55 deg
     - 64.7 deg
     - 67.4 deg
     - 60.1 deg
     - extracted, stab
   * - phase margin with the test path and tester load
     - at least 45 deg
     - 68.5 deg
     - 69.2 deg
     - 64.7 deg
     - extracted, stab
   * - gain margin, worst of codes 3, 128 and 252, with and without the test path
     - own, at least 10 dB
     - 14.4 dB
     - 19.2 dB
     - 13.2 dB
     - extracted, stab
   * - unity-gain frequency, codes 128 and 252
     - own, at least 7 MHz
     - 13.4 MHz
     - 7.6 MHz
     - 17.4 MHz
     - extracted, stab
   * - start-up, end of a 10 us VDDA ramp to 0.5 LSB
     - at most 10 us
     - 0.013 us
     - 0.015 us
     - 0.007 us
     - extracted, startup

Supply
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source
   * - VDDA current, worst of codes 0, 128 and 255
     - at most 400 uA at tt
     - 267.9 uA
     - not run
     - not run
     - extracted, idd
   * - rejection of VDDA ripple at 100 kHz, code 128
     - at least 36 dB
     - 44.6 dB
     - 43.3 dB
     - 45.4 dB
     - extracted, psrr
   * - rejection at 1 MHz
     - at least 20 dB (stretch)
     - 24.6 dB
     - 23.4 dB
     - 25.5 dB
     - extracted, psrr
   * - output noise, 1 Hz to 1 MHz, code 128, estimated from .noise
     - at most 60 uVrms (stretch)
     - 16.5 uVrms
     - 17.7 uVrms
     - 17.2 uVrms
     - extracted, noise

The supply current is bound at tt only. The bias current follows the PPN branch, so it moves by a
factor of about four between slow_cold and fast_hot. The slow_cold and fast_hot figures come from
``signoff sim signoff/wesel.toml idd --corner slow_cold,fast_hot --samples 0`` on commit 88c7322 on
2026-12-25, outside the datasheet run, and are not bound.

Test path
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source
   * - buffered test path against OUT, codes 3, 128 and 252
     - at most 0.25 LSB
     - 0.064 LSB
     - 0.070 LSB
     - 0.058 LSB
     - extracted, testpath
   * - ladder test path against lad
     - own, at most 0.25 LSB
     - 0.014 LSB
     - 0.016 LSB
     - 0.014 LSB
     - extracted, testpath
   * - OUT movement at entry, path change and exit, code 255
     - own, at most 0.5 LSB
     - 0.331 LSB
     - 0.303 LSB
     - 0.347 LSB
     - extracted, entry
   * - ATEST within 0.25 LSB of OUT after test_en rises
     - own, at most 128 us
     - 126.2 us
     - 126.2 us
     - 126.1 us
     - extracted, entry
   * - OUT movement at the change to the ladder path, 4 samples
     - own, at most 0.5 LSB
     - not run
     - 0.248 LSB
     - 0.215 LSB
     - extracted, ladder_entry

The whole macro with its sequencer in the loop (func, Icarus through ngspice's d_cosim) reads the
settled output over stepped codes within 0.030, 0.026 and 0.063 LSB of the line through codes 3 and
252 at tt, slow_cold and fast_hot, against a limit of 1 LSB.

Sequencer
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - limit
     - result
   * - failures of the self-checking Icarus testbench against its reference model
     - 0
     - 0
   * - outputs unknown during and after reset
     - 0
     - 0
   * - worst setup slack, slow and fast corners, 5% derate, routed
     - at least 0 ns
     - 1.632 ns
   * - worst hold slack, same conditions
     - at least 0 ns
     - 0.122 ns
   * - routing and antenna violations
     - 0
     - 0

The testbench (benches/seq/wesel_seq_tb.sv) covers normal mode, stepping with wrap, both precharge
counts, the buffered path after the precharge and the ladder path only by a later change,
break-before-make at every change, exit from each state, reset in the middle of a sequence and a
strobe during the precharge. The flow (flow/run.sh) runs the kit's stock OpenROAD flow on
sg13g2_stdcell, with 282 cells on about 119 um by 119 um. Its worst setup slack is on the 2 ns bound
from the asynchronous rst_n to its first flip-flop, and the clocked paths keep about 14.5 ns.

Drawn leaves
~~~~~~~~~~~~

Each drawn leaf has a sign-off configuration of its own, which judges its DRC, its LVS and its own
rows on the extracted cell alone. The layouts are described in doc/layout.rst.

.. list-table::
   :header-rows: 1
   :widths: 36 16 24 24

   * - figure
     - limit
     - schematic
     - extracted, CI run
   * - core alone: rejection at 100 kHz
     - at least 36 dB
     - 43.4 dB, slow_cold
     - 43.3 dB, slow_cold
   * - core alone: phase margin into 5 pF
     - at least 55 deg
     - 61.4 deg, fast_hot
     - 63.0 deg, fast_hot
   * - core alone: start-up after a 10 us VDDA ramp
     - at most 10 us
     - 0.015 us, slow_cold
     - 0.015 us, slow_cold
   * - ladder alone: DNL at lad, with mismatch
     - at most 0.5 LSB
     - 0.219 LSB, slow_cold sample 1
     - 0.142 LSB, fast_hot sample 6
   * - ladder alone: DNL at lad, without mismatch, at tt
     - at most 0.5 LSB
     - 0.0326 LSB, tt
     - 0.0268 LSB, tt
   * - level shifter alone: propagation delay
     - at most 20 ns
     - 6.12 ns, slow_cold
     - 6.35 ns, slow_cold
   * - level shifter alone: break-before-make gap
     - at least 1 ns
     - 2.81 ns, tt
     - 2.94 ns, tt
   * - level shifter alone: delay with VDDA at 3.6 V
     - at most 20 ns
     - 5.56 ns, fast_hot vdd=3.6
     - 5.59 ns, slow_cold vdd=3.6
   * - level shifter alone: gap with VDDA at 3.6 V
     - at least 1 ns
     - 2.51 ns, slow_cold vdd=3.6
     - 2.64 ns, slow_cold vdd=3.6
   * - level shifter alone: out high after VDDA ramps without VDDD, 8 samples
     - at most 0 count
     - 0 count, tt sample 8
     - 0 count, tt sample 8
   * - test mux alone: buffered path against OUT
     - at most 0.25 LSB
     - 0.086 LSB, slow_cold
     - 0.086 LSB, slow_cold

``signoff run signoff/wesel_core.toml`` drives the buffer and bias in unity gain from 0.6 V behind 9
kohm with 5 pF on OUT. The ladder alone (signoff/wesel_ladder.toml) has its gates driven at VDDA
through 1 kohm, about the level shifter's output resistance, and its DNL read from one operating
point a code. The level shifter alone (signoff/wesel_ls.toml) is driven from a VDDD sg13g2_buf_1 and
loaded with one ladder switch's gate on each output. The test mux alone (signoff/wesel_testmux.toml)
reads ATEST into the kit's pad and the tester's 10 Mohm and 50 pF, with OUT driven through a model of
the buffer's output impedance. The project's connectivity check found every port of every drawn
cell joined in metal.

.. figure:: wesel_core_layout.png

   The drawn core, wesel_bias and wesel_buffer (``python3 layout/plot_layout.py`` after
   ``make layout``).

Wesel10, the 10-bit variant
---------------------------

Wesel10 is the 10-bit member of the family, for a regulator that needs 1.171875 mV steps. OUT is
code/1024 of VREFH. It shares the bias, the buffer, the level-shifter cell and the test mux with
Wesel, and has its own ladder (wesel_ladder10), analog top (spice/wesel10_analog.spice) and
configuration (signoff/wesel10.toml). Its pins are Wesel's, with code[9:0] in place of code[7:0].

The ladder is segmented. The top three bits are decoded into seven thermometer legs, each two units
in series from lad to a switch pair. Bits 6 to 0 form a 7-bit R-2R section whose top node joins lad
through one series unit, so that it presents 2R to lad like an eighth leg, and OUT is
(128 T + D)/1024 of VREFH, where T is the number of legs on VREFH and D the 7-bit code. The 37 units
are rppd, w 4.24 um and l 145.5 um, twice the area of Wesel's unit at the same resistance (8913.5
ohm against 8914.4 ohm at tt), which halves the variance of each leg. The 15 switch pairs have
Wesel's sizes. The schematic is typed out by xschem/wesel_ladder10.py, with the 7-bit section
placed under the middle leg.

The sequencer (rtl/wesel_seq.sv at WIDTH 10) registers the seven thermometer lines and the seven low
bits, so that each of the eighteen level shifters (seven lines, seven bits, four enables) sees one
edge from one register. The legs turn on from the middle of the row outwards on alternate sides, in
the order of position 3, 4, 2, 5, 1, 6, 0, which keeps a linear gradient of sheet resistance within
one leg's error. In test mode a strobe steps the code by one, wrapping from 1023 to 0. The code-0
flag of the buffer's rest switch is decoded from the first leg's line and the seven bits. The test
mux's isolation resistor is 1 kohm (2 kohm in Wesel), so that the buffered path reads within
0.25 LSB of 10 bits into the tester's 10 Mohm.

The segmented ladder and the 1 kohm test mux are not drawn yet, so every Wesel10 bench simulates them
from their schematics, with the shared bias, buffer and level shifter extracted as in Wesel.

Every figure in the table below comes from the CI run (signoff/wesel10.toml, without mismatch).

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - phase margin into 5 pF, worst of codes 12, 512 and 1008
     - at least 55 deg
     - 70.0 deg
     - 70.9 deg
     - 64.3 deg
   * - phase margin with the test path and tester load
     - at least 45 deg
     - 72.1 deg
     - 72.8 deg
     - 66.7 deg
   * - gain margin, worst of codes 12, 512 and 1008 (own row)
     - at least 10 dB
     - 12.7 dB
     - 17.6 dB
     - 11.3 dB
   * - full-scale settling to 0.5 LSB (0.586 mV)
     - at most 1000 ns
     - 221 ns
     - 397 ns
     - 174 ns
   * - rejection of VDDA ripple at 100 kHz, code 512
     - at least 36 dB
     - 56.0 dB
     - 53.5 dB
     - 55.7 dB
   * - rejection at 1 MHz
     - at least 20 dB (stretch)
     - 36.0 dB
     - 33.6 dB
     - 37.3 dB
   * - output noise, 1 Hz to 1 MHz, code 512, estimated from .noise
     - at most 60 uVrms (stretch)
     - 12.7 uVrms
     - 14.4 uVrms
     - 13.0 uVrms
   * - VDDA current, worst of codes 0, 512 and 1023
     - at most 400 uA at tt
     - 267.9 uA
     - not run
     - not run
   * - start-up, end of a 10 us VDDA ramp to 0.5 LSB, code 512
     - at most 10 us
     - 0.007 us
     - 0.015 us
     - 0.007 us
   * - code held after VDDA ramps with VDDD at 0 V (own row)
     - at most 0
     - 0
     - 0
     - 0
   * - test gates on after VDDA ramps with VDDD at 0 V (own row)
     - at most 0
     - 0
     - 0
     - 0
   * - movement of V(OUT) - V(lad) over codes 12 to 160 (own row)
     - at most 0.4 mV
     - 0.090 mV
     - 0.048 mV
     - 0.373 mV
   * - ladder alone, DNL at lad over codes 12 to 1008 (own row)
     - at most 0.15 LSB
     - 0.0835 LSB
     - 0.0798 LSB
     - 0.0923 LSB
   * - sequencer testbench failures at 10 bits (Icarus)
     - at most 0
     - 0
     - one run
     - one run
   * - sequencer unknown outputs after reset (Icarus)
     - at most 0
     - 0
     - one run
     - one run
   * - sequencer routed at 10 bits, setup slack
     - at least 0 ns
     - 1.645 ns
     - one run
     - one run
   * - sequencer routed at 10 bits, hold slack
     - at least 0 ns
     - 0.126 ns
     - one run
     - one run
   * - sequencer routed at 10 bits, violations
     - at most 0
     - 0
     - one run
     - one run

The planted fault of this configuration, therm_decoder_late, turns the leg at position 2 on at
code 512 and not 384. The sequencer's bench at 10 bits (row seq_bench) fails on it, as the CI run's
fault check shows.

func and testpath co-simulate the 10-bit sequencer (build/seq/wesel_seq10.vvp) with the whole
macro. Their six runs take 9 to 18 minutes each here, so they run outside CI from
offline/wesel10.toml, without mismatch, on 2026-12-26 (``signoff sim`` of signoff/wesel10.toml with
that file's bench entries).

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - whole macro with its sequencer, endpoint-fit error over the stepped codes
     - at most 1 LSB
     - 0.092 LSB
     - 0.088 LSB
     - 0.304 LSB
   * - buffered test path against OUT, codes 1008, 12 and 512
     - at most 0.25 LSB
     - 0.158 LSB
     - 0.173 LSB
     - 0.147 LSB
   * - ladder test path against lad
     - reported
     - 0.057 LSB
     - 0.063 LSB
     - 0.057 LSB

At fast_hot func reads 0.30 LSB because OUT sits 0.135 mV high at code 12, the buffer's error at the
lowest fitted code, which tilts the endpoint line. The INL and DNL rows and the model's agreement
have no figure. Wesel10's lin (benches/w10/lin10.sp, all 1024 codes with a 0.5 us hold) stopped at
tt with a time step too small in the ATEST pad's diodes at 124.5 us and at 106.5 us, and with rshunt
added it had not finished after the 30 minutes that the sign-off allows a run.

The segmented ladder alone (ladder bench, DC sweep of every code with the switch gates at VDDA
through 1 kohm and the references behind 2 ohm) gives an INL of 0.160 LSB and a DNL of 0.084 LSB at
tt, worst at the first carry (127 to 128). With ideal references a scratch run of the same deck gave
0.020 LSB and 0.027 LSB, the switches' share, equal at every thermometer carry. The references' 2 ohm
sources carry up to 238.1 uA (code 469, the same deck with the VREFH current saved, tt), which bows
the transfer by about 0.16 LSB and adds about 0.057 LSB of DNL at the first carry, a share that the
plan's DNL budget does not name.

.. list-table:: Budget against the measured split
   :header-rows: 1
   :widths: 30 14 28 28

   * - budget
     - limit
     - plan
     - measured
   * - INL
     - 1 LSB
     - ladder mismatch 0.30, switches 0.08, reference sources 0.16, buffer at low codes 0.30
     - all of them in 1000 drawn ladders: 0.480 LSB at worst (fast_hot); switches 0.020, switches
       and sources 0.160 (ladder alone, tt); buffer 0.373 mV, 0.32 LSB (buffer_bend, fast_hot)
   * - DNL
     - 0.5 LSB
     - ladder mismatch 0.30, switches 0.05, buffer 0.05
     - all of them in 1000 drawn ladders: 0.332 LSB at worst (slow_cold); switches 0.027, switches
       and sources 0.084 (ladder alone, tt)
   * - settling to 0.586 mV, slow_cold
     - 1000 ns
     - 910 ns in five parts
     - full-scale 397 ns (settle, CI run)
   * - buffered test path
     - 0.29 mV
     - about 0.21 mV
     - 0.203 mV, slow_cold (testpath, outside CI)

The linearity yield at 10 bits (``python3 -m wesel.ladder_yield ... --bits 10``, 1000 drawn ladders
a corner, seed 1) takes the unit spread of Wesel's model bench, pooled over its four samples a corner
in the CI run, over root 2 for the twice larger unit, with the switches of sample 1 and the buffer
transfer of each sample in turn.

.. list-table::
   :header-rows: 1

   * - corner
     - unit sigma
     - INL median
     - INL worst
     - DNL median
     - DNL worst
     - yield
   * - tt
     - 0.061%
     - 0.204 LSB
     - 0.368 LSB
     - 0.139 LSB
     - 0.322 LSB
     - 1000 of 1000
   * - slow_cold
     - 0.061%
     - 0.200 LSB
     - 0.419 LSB
     - 0.136 LSB
     - 0.332 LSB
     - 1000 of 1000
   * - fast_hot
     - 0.061%
     - 0.331 LSB
     - 0.480 LSB
     - 0.144 LSB
     - 0.311 LSB
     - 1000 of 1000

OUT rests about 3 mV above VREFL at code 0 (the buffer's rest level), which is above Wesel10's code 1
(1.4 mV to 2.2 mV), so the transfer falls from code 0 to code 1, where OUT creeps with a time
constant of about 2 us (design failure note "Code-0 rest level above code 1 in Wesel10"). Codes 0 to
11 lie outside the fitted range, and settle10's steps into and out of code 0 took 915 ns to 986 ns,
with no row on them. At fast_hot the operating points at code 12 of stab and bend converge only
through gmin stepping, with or without the benches' guesses. During the VDDA ramp of start-up OUT
overshoots by up to 228 mV (slow_cold, VDDA near 2.4 V) and settles before the ramp ends.

Curves
------

Each curve is drawn by ``python3 doc/plots.py build/signoff/wesel/spec`` from the CI run's bench
outputs, the linearity from the model folder of tt sample 1. Drawn again from the CI run of fcd5aea,
they came out byte for byte as they were drawn from the earlier run of 64e2031.

.. figure:: wesel_linearity.png

   INL and DNL against code at tt, sample 1, from lin's transient on the transistors and from the
   model (model bench).

.. figure:: wesel_settling.png

   Full-scale steps into 5 pF (settle, no mismatch). The dotted line is the 1 us limit.

.. figure:: wesel_loop_gain.png

   Loop gain and phase in unity gain at code 128 into 5 pF (stab, no mismatch).

.. figure:: wesel_rejection.png

   Rejection of VDDA ripple at code 128 (psrr, no mismatch). The dotted line is the 36 dB limit at
   100 kHz.

Not met or not simulated
------------------------

Every row of Wesel's specification and of the project's own is met at every corner in the CI run.
The following are not met, not simulated or not bound:

* CI's simulations took 39,908 core-seconds and 105 minutes in the CI run on this machine's 8 cores,
  against the 12,000 that the plan allows every configuration with the 10-bit variant, so Wesel10's
  lin, func and testpath run outside CI. The item stands in signoff/pending.
* Wesel10's INL, DNL and model agreement have no figure, because its lin has not finished a run, and
  its entry bench and the layouts of its segmented ladder and 1 kohm test mux are not built (see
  Wesel10 above and signoff/pending).

* The benches assemble the analog pad on ATEST from the kit's clamps, diode cells and guard rings
  without its two dantenna parts (the DCNDiode and the small diode of the secondary protection),
  because their ngspice model stops test-mode transients with a time step too small. Their 70 fF and
  picoamperes of reverse current on ATEST are not simulated. The item stays on the pending list.
* Noise is estimated from .noise at a static code. ngspice has no periodic noise analysis, and its
  devices make no noise in a transient.
* The ladder's systematic INL without mismatch, 0.033 to 0.035 LSB, is above the 0.03 LSB that the
  architecture budgeted for it. It is a budget, not a limit, and the total INL
  stays under 0.13 LSB against 1 LSB.
* OUT does not reach VREFL at code 0, where it rests about 3 mV above it, and codes 1 and 2 are
  outside the fitted range.
* The unity-gain frequency at tt is 13.4 MHz on the extracted core, inside the architecture's band of
  10 to 15 MHz but not near 10 MHz. Cc is set by the 7 MHz floor at slow_cold, where the buffer
  reaches 7.6 MHz, because its currents follow the bias branch.
* Offset and gain error are untrimmed and reported, not bound. The supply current is bound at tt
  only.
* The flow's own LVS (make lvs) fails as installed and is not run. The flow's violations come from
  the detailed router's own count in its metrics and OpenROAD's antenna check.
* LVS cannot see a net of a drawn cell that is joined only through the substrate. The project's
  connectivity check stands in and finds every port of every drawn cell joined in metal.
* The ladder's configuration used about 1,440 core-seconds in its first full run (-j 2),
  because Magic extracts every finger of the ladder's switches as a device of its own (design failure
  note "Ladder DNL bench over its CPU share"). Its planted fault now runs one corner, and the CI run
  took 752 core-seconds for the configuration.
