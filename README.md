# Wesel

Wesel is an 8-bit voltage-output R-2R DAC hard macro on IHP SG13G2. A code from the 1.2 V core
domain sets OUT to code/256 of the 1.2 V reference (4.6875 mV a step, 1.1953 V at full scale), and
OUT drives the 5 pF reference input of a core regulator. The analog part runs from the 3.3 V IO rail
on thick-oxide devices. A small sequencer in the core domain registers the code and, in test mode,
steps it once per tester strobe and routes either OUT or the bare ladder to an analog test pad.

The buffer is a two-stage Miller amplifier built from replicas of one PPN bias branch (two
diode-connected PMOS and one diode-connected NMOS across VDDA), sized by the resistive
approximation. The tail, the mirror, the output current source and its cascode are whole multiples of
the branch's devices, so every buffer current follows the bias current over the corners. The driver
alone is not a replica. It is wide and short so that it stays in weak inversion while it sinks the
whole output-stage current at code 3.

At code 0 OUT cannot follow the ladder to 0 V, because the driver would have to sink the whole
output-stage current at a few hundred microvolts, and the loop would wind the driver's gate up to
about 1.1 V. A switch closed only at code 0 ties the driver's gate to a rest level instead, a
driver-length diode on one bias unit, so OUT rests about 3 mV above VREFL, below code 1, and every
step out of code 0 starts from a gate near its code-1 level. The switch is driven by a code-0 flag
that two NOR4 and an AND2 from the kit's standard cells decode from the dac bits, through a
thirteenth level shifter. The fitted codes never see the switch.

## Block diagram

```
             VDDD domain                          VDDA domain
           +-----------+  dac[7:0]  +-----------+ d/db x8  +--------------+  lad  +--------------+  out
 code[7:0]>|           |----------->| 12 x      |--------->| wesel_ladder |------>| wesel_buffer |---+--> OUT (5 pF)
 test_en  >| wesel_seq |  en_pre1,  | wesel_ls  | en x4    +--------------+   |   +--------------+   |
 strobe   >|  (RTL)    |  en_pre2,  |           |------+       VREFH VREFL   |         ^ vb1,vb2    |
 sel_lad  >|           |  en_buf,   +-----------+      |                     |   +-----------+      |
 clk,rst_n>+-----------+  en_lad                       |                     |   | wesel_bias|      |
                                                       |   +---------------+ |   +-----------+      |
                                                       +-->| wesel_testmux |<+----------------------+
                                                           +-------+-------+
                                                                   +--> ATEST (analog test pad)
```

## Results

The datasheet, doc/datasheet.rst, gives every figure at every corner with its source and run, and
the curves. This section keeps the short table.

The buffer and its bias are drawn (doc/layout.rst), and every macro bench simulates their extracted
netlists (capacitance only), with the rest of the macro as schematics with estimated wire loads. The
drawn core also has a sign-off configuration of its own, signoff/wesel_core.toml, which judges DRC,
LVS and the rejection row on the core alone. Limits are the specification's.

The figures come from `bash .ci/run` on a clean clone of commit 5d1a83d on 2026-12-26 (the CI run),
which ran lin with 10 fixed-seed mismatch samples a corner, ladder_entry, the model bench and
settle_code0 with 4, and the rest without mismatch. Each cell gives the worst corner, and the
sample where mismatch was simulated. The kit draws mismatch in netlist order, so a sample number
draws differently on the schematic and on the extracted core, and again whenever the extracted
netlist changes.

| row | limit | extracted, CI run | status |
|---|---|---|---|
| INL, codes 3 to 252, with mismatch | at most 1 LSB | 0.140 LSB, fast_hot sample 5 | met |
| DNL, codes 3 to 252, with mismatch | at most 0.5 LSB | 0.178 LSB, fast_hot sample 2 | met |
| rejection of VDDA ripple at 100 kHz | at least 36 dB | 43.2 dB, slow_cold | met |
| phase margin into 5 pF | at least 55 deg | 67.3 deg, fast_hot | met |
| phase margin with the test path and tester load | at least 45 deg | 68.0 deg, fast_hot | met |
| full-scale settling to 0.5 LSB | at most 1000 ns | 384 ns, slow_cold | met |
| buffered test path against OUT | at most 0.25 LSB | 0.070 LSB, slow_cold | met |
| VDDA current, at tt | at most 400 uA | 267.9 uA | met |
| output noise, 1 Hz to 1 MHz (stretch, estimated from .noise) | at most 60 uVrms | 18.2 uVrms, slow_cold | met |
| rejection at 1 MHz (stretch) | at least 20 dB | 23.2 dB, slow_cold | met |
| whole macro with its sequencer, at tt | at most 1 LSB | 0.030 LSB | met |
| whole macro with its sequencer | at most 1 LSB | 0.063 LSB, fast_hot | met |
| start-up after a 10 us VDDA ramp | at most 10 us | 0.015 us, slow_cold | met |
| model INL against the transistor INL of the same sample, 4 samples | at most 0.25 LSB | 0.0007 LSB, tt sample 1 | met |
| sequencer testbench failures and unknown outputs after reset (Icarus) | none | 0 and 0 | met |
| sequencer routed at the slow and fast corners with a 5% derate: setup and hold slack, violations | at least 0 ns, none | 1.632 ns, 0.122 ns, 0 | met |

Rows of the project's own:

| row | limit | extracted, CI run | status |
|---|---|---|---|
| overshoot of the full-scale rise and fall | at most 120 mV | 30.0 mV, fast_hot | met |
| steps into and out of code 0 to 0.5 LSB, 4 samples | at most 1000 ns | 451 ns, fast_hot sample 2 | met |
| every step of settle to 0.586 mV | at most 1000 ns | 790 ns, slow_cold | met |
| gain margin | at least 10 dB | 11.3 dB, fast_hot | met |
| unity-gain frequency at codes 128 and 252 | at least 7 MHz | 7.8 MHz, slow_cold | met |
| phase margin with VDDA at 3.0 V | at least 55 deg | 62.1 deg, fast_hot vdd=3.0 | met |
| ladder test path against lad | at most 0.25 LSB | 0.016 LSB, slow_cold | met |
| lad shift per ampere of tester current on the ladder path | at least 4 kohm | 7.3 kohm, fast_hot | met |
| OUT movement at test entry, path change and exit | at most 0.5 LSB | 0.340 LSB, fast_hot sel=0 | met |
| ATEST within 0.25 LSB of OUT after test_en rises | at most 128 us | 126.2 us, slow_cold sel=0 | met |
| OUT movement at the change to the ladder path, 4 mismatch samples | at most 0.5 LSB | 0.283 LSB, slow_cold sample 3 | met |
| clocks from the buffered to the ladder enable after entry | at least 50 | 52 | met |
| input pair above saturation at codes 0 and 3, both halves, 10 samples | at least 0.05 V | 0.325 V, fast_hot sample 4 | met |
| buffer random offset at code 128, one sigma of 10 samples | at most 0.7 mV | 0.775 mV, slow_cold, sigma of 10 samples | not met, pending |
| code after VDDA ramps with VDDD at 0 V | 0 | 0, tt | met |
| test gates on after VDDA ramps with VDDD at 0 V | 0 | 0, tt | met |
| model INL against transistor INL, code by code, 4 samples | at most 0.01 LSB | 0.0022 LSB, fast_hot sample 1 | met |
| ladder DNL at lad without mismatch (model of the ladder's operating point) | at most 0.05 LSB | 0.032 LSB, fast_hot | met |
| VREFH and VREFL switch resistance | at most 10 ohm | 6.8 ohm, slow_cold | met |

The buffer's random offset is a sigma over ten samples. On the earlier netlist the same row read
0.544 mV and thirty samples gave 0.546 to 0.561 mV (doc/mismatch.rst). The rest switch, the shorter
Rz and the two-finger driver changed the extracted netlist and with it every device's draw, and the
new ten samples read above 0.7 mV, with one sample at 1.5 mV, although no device that sets the offset
changed. The row stands in signoff/pending until a wider pair or mirror brings it back.

The drawn core alone (`signoff run signoff/wesel_core.toml`, doc/layout.rst) ends in SIGNOFF PASS
in the CI run, with zero DRC errors and an LVS match on both cells, rows met and both planted faults
caught. The project's connectivity check finds every port of wesel_bias, wesel_buffer and wesel_core
joined in metal. The crossings of the specification's ranges (doc/crossings.rst) and the thirty
mismatch samples a corner (doc/mismatch.rst) were recorded on the design before the rest switch and
were not run again.

The supply current is bound at tt only, and offset and gain error are reported, not bound (see the
datasheet).

The project is signed off only when `signoff run` ends in SIGNOFF PASS on every configuration in
signoff/. In the CI run the core's configuration ended in SIGNOFF PASS and the macro's in SIGNOFF
OPEN, every failed item being on the pending list, which also keeps the pad's two dantenna parts,
the leaves not yet drawn and the 10-bit variant.

## Getting started

On a machine with the tools below, these targets build and run everything:

```
make func       # builds netlists and the sequencer, runs the whole macro at tt, prints code and V(OUT)
make test       # installs the Python packages, runs the tests of the extractor, model and rule scripts
make layout     # draws the core in Magic, writes build/gds/wesel_bias.gds, wesel_buffer.gds, wesel_core.gds
make rules      # the project's own LU.b and wide-metal spacing measurements and metal-connectivity check
                # on those three files
make crossings  # each block's shortest bench at the crossings of the ranges (outside CI, about 15 minutes)
make mismatch   # lin with 30 mismatch samples a corner on seed 7 (outside CI, about two hours on 2 cores)
make yield      # the model bench at every corner, then INL and DNL yield over 1000 drawn ladders a corner
```

`bash .ci/run` is the continuous-integration job. It runs `make test`, builds the netlists, the
sequencer and the layout, runs the rule scripts and the connectivity check, runs `signoff run` whole
on signoff/wesel.toml (the macro) and signoff/wesel_core.toml (the drawn core alone), and prints each
configuration's wall time and CPU seconds (user plus system time of every child process), their
total, signoff/pending and its own running time. The simulations of every configuration together
are budgeted at about 12,000 core-seconds, of which Wesel and its core may take 9,000. In the CI
run they took 9,616 on 8 cores, and 10,316 in a later run of commit 53e0347 on the same machine with
the same figures, over that share. The figure stands in signoff/pending with the attempts made on
it. The sequencer's flow (`bash flow/run.sh`) runs inside the macro's sign-off as the
bench flow and reads the detailed router's own violation count from its metrics.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| xschem | netlists the leaf schematics |
| ngspice 45 with the kit's OSDI models | every bench |
| Icarus Verilog | the sequencer inside ngspice through d_cosim, and its own testbench |
| OpenROAD-flow-scripts in FLOW_HOME, with OpenROAD and Yosys | the sequencer's flow on sg13g2_stdcell |
| Python 3 with pytest, numpy, scipy, matplotlib and the klayout module | the linearity extractor, the model, the rule scripts, the figures, and their tests |
| Magic | draws the core with the kit's device generators; sign-off extracts with it |
| Netgen | sign-off's LVS |
| IHP SG13G2 kit under PDK_ROOT | models, std cells, IO pad cells, Magic technology, KLayout DRC decks |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the script that typed out the ladder, a regular array |
| layout/ | the Magic script that draws the core, the GDS finishing step and the layout figure's script |
| spice/ | wesel_analog, the hand-written level above the leaves with estimated wire loads |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, one a figure group, and their shared fixture; the sequencer's Icarus testbench in benches/seq/ |
| wesel/ | the linearity and settling extractors, the error and noise model with its bench and yield script, the two rule scripts (LU.b, wide-metal spacing) and the metal-connectivity check |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the passive crossings, outside CI |
| tests/ | pytest cases, their recorded inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its curves, the design review, the layout, the crossings, the mismatch record and notes on design failures |

The benches assemble the kit's analog pad without its two dantenna parts (the DCNDiode and the
small diode of the secondary protection). Their ngspice model stops test-mode transients with a time
step too small, as the design failure note "Analog pad diode stops transient runs" describes, and the
item stays on the pending list.
