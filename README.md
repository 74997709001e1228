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

The buffer and its bias are drawn (doc/layout.rst), and every macro bench simulates their extracted
netlists (capacitance only), with the rest of the macro as schematics with estimated wire loads. The
drawn core also has a sign-off configuration of its own, signoff/wesel_core.toml, which judges DRC,
LVS and the rejection row on the core alone. The model is not built. Limits are the specification's,
and rows not met or not built are listed in signoff/pending.

The extracted figures come from `signoff run signoff/wesel.toml -j 3` on commit 4fc68d4 on
2026-12-25, which ended in SIGNOFF OPEN with every failing item on the pending list. The schematic
figures come from `signoff sim signoff/wesel.toml BENCHES --schematic --corner tt,slow_cold,fast_hot`
on commit 5ea3c39 the same day. Both ran lin with 10 fixed-seed mismatch samples a corner and
ladder_entry with 4, and the rest without mismatch. Each cell gives the worst corner. The kit draws
mismatch in netlist order, so a sample number draws differently on the schematic and on the
extracted core.

| row | limit | schematic | extracted | status |
|---|---|---|---|---|
| INL, codes 3 to 252, with mismatch | at most 1 LSB | 0.235 LSB, slow_cold | 0.122 LSB, fast_hot | met |
| DNL, codes 3 to 252, with mismatch | at most 0.5 LSB | 0.217 LSB, slow_cold | 0.164 LSB, fast_hot | met |
| rejection of VDDA ripple at 100 kHz | at least 36 dB | 43.2 dB, slow_cold | 43.2 dB, slow_cold | met |
| phase margin into 5 pF | at least 55 deg | 68.4 deg, fast_hot | 71.2 deg, fast_hot | met |
| phase margin with the test path and tester load | at least 45 deg | 69.3 deg, fast_hot | 72.1 deg, fast_hot | met |
| full-scale settling to 0.5 LSB | at most 1000 ns | 751 ns, slow_cold | 714 ns, slow_cold | met |
| buffered test path against OUT | at most 0.25 LSB | 0.070 LSB, slow_cold | 0.070 LSB, slow_cold | met |
| VDDA current, at tt | at most 400 uA | 257.5 uA | 257.5 uA | met |
| output noise, 1 Hz to 1 MHz (stretch, estimated from .noise) | at most 60 uVrms | 18.2 uVrms, slow_cold | 18.2 uVrms, slow_cold | met |
| rejection at 1 MHz (stretch) | at least 20 dB | 23.3 dB, slow_cold | 23.3 dB, slow_cold | met |
| whole macro with its sequencer, at tt | at most 1 LSB | 0.030 LSB | 0.030 LSB | met |
| whole macro with its sequencer | at most 1 LSB | 0.063 LSB, fast_hot | 0.063 LSB, fast_hot | met |
| start-up after a 10 us VDDA ramp | at most 10 us | 0.021 us, slow_cold | 0.015 us, slow_cold | met |
| model INL against transistor INL | at most 0.25 LSB | | | not built |
| sequencer bench, reset test, setup and hold slack, routing | zero failures, unknowns and violations, no negative slack | | | not built |

Rows of the project's own:

| row | limit | schematic | extracted | status |
|---|---|---|---|---|
| overshoot of the full-scale rise and fall | at most 120 mV | 22.4 mV, fast_hot | 17.5 mV, fast_hot | met |
| unity-gain frequency at codes 128 and 252 | at least 7 MHz | 7.6 MHz, slow_cold | 8.1 MHz, slow_cold | met |
| phase margin with VDDA at 3.0 V | at least 55 deg | 63.9 deg, fast_hot | 65.6 deg, fast_hot | met |
| ladder test path against lad | at most 0.25 LSB | 0.016 LSB, slow_cold | 0.016 LSB, slow_cold | met |
| lad shift per ampere of tester current on the ladder path | at least 4 kohm | 7.3 kohm, fast_hot | 7.3 kohm, fast_hot | met |
| OUT movement at test entry, path change and exit | at most 0.5 LSB | 0.349 LSB, fast_hot | 0.355 LSB, fast_hot | met |
| ATEST within 0.25 LSB of OUT after test_en rises | at most 128 us | 126.2 us, slow_cold | 126.2 us, slow_cold | met |
| OUT movement at the change to the ladder path, 4 mismatch samples | at most 0.5 LSB | 0.248 LSB, slow_cold | 0.273 LSB, slow_cold | met |
| clocks from the buffered to the ladder enable after entry | at least 50 | 52 | 52 | met |
| input pair above saturation at code 3 | at least 0.05 V | 0.464 V, slow_cold (1) | 0.464 V, slow_cold | met |
| buffer random offset at code 128, one sigma of 10 samples | at most 0.7 mV | 0.541 mV, slow_cold | 0.544 mV, slow_cold | met |
| code after VDDA ramps with VDDD at 0 V | 0 | 0 | 0 | met |
| test gates on after VDDA ramps with VDDD at 0 V | 0 | 0 | 0 | met |

(1) That run printed the pair's source-drain voltage (0.665 V) before lin subtracted pairsat's
largest saturation voltage of 0.201 V.

The drawn core alone (`signoff run signoff/wesel_core.toml`, doc/layout.rst) ends in SIGNOFF PASS,
with zero DRC errors and an LVS match on both cells, rejection at 100 kHz of at least 43.2 dB, phase
margin of at least 70.6 deg and both planted faults caught. The crossings of the specification's
ranges are recorded in doc/crossings.rst and thirty mismatch samples a corner in doc/mismatch.rst.

The supply current is bound at tt only. It is 105 uA at slow_cold and 453 uA at fast_hot, where the
bias current follows the PPN branch. Untrimmed offset and gain error are reported, not bound.
Without mismatch, lin on the extracted core gave an endpoint offset of 0.017 LSB and a gain error of
-0.076 LSB at tt (`signoff sim signoff/wesel.toml lin --corner tt --samples 0`, 2026-12-25).

The project is signed off only when `signoff run` ends in SIGNOFF PASS on every configuration in
signoff/. The macro's configuration now ends in SIGNOFF OPEN, which means that every failing item is
on the pending list. Those items are the parts not built yet (model, sequencer bench and flow, two
planted faults, datasheet).

## Getting started

On a machine with the tools below, two commands do all the set-up:

```
make func       # builds netlists and the sequencer, runs the whole macro at tt, prints code and V(OUT)
make test       # installs pytest and klayout, runs the tests of the linearity extractor and rule scripts
make layout     # draws the core in Magic, writes build/gds/wesel_bias.gds, wesel_buffer.gds, wesel_core.gds
make rules      # the project's own LU.b and wide-metal spacing measurements on those three files
make crossings  # each block's shortest bench at the crossings of the ranges (outside CI, about 15 minutes)
make mismatch   # lin with 30 mismatch samples a corner on seed 7 (outside CI, about two hours on 2 cores)
```

`bash .ci/run` is the continuous-integration job. It runs `make test`, builds the netlists, the
sequencer and the layout, runs the rule scripts, runs `signoff run` whole on signoff/wesel.toml
(the macro) and signoff/wesel_core.toml (the drawn core alone), prints signoff/pending and its own
running time.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| xschem | netlists the leaf schematics |
| ngspice 45 with the kit's OSDI models | every bench |
| Icarus Verilog | the sequencer inside ngspice through d_cosim |
| Python 3 with pytest and the klayout module | the linearity extractor, the rule scripts, the layout figure, and their tests |
| Magic | draws the core with the kit's device generators; sign-off extracts with it |
| Netgen | sign-off's LVS |
| IHP SG13G2 kit under PDK_ROOT | models, std cells, IO pad cells, Magic technology, KLayout DRC decks |

## Pins

| pin | range | function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | level-shifter outputs, ladder switch gates, bias, buffer, test mux |
| VSSA | 0 V | analog ground and substrate |
| VDDD | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSSD | 0 V | digital ground |
| VREFH | 1.2 V | ladder top |
| VREFL | 0 V | ladder bottom, on its own pin so that the code-dependent ladder current stays out of VSSA |
| OUT | 0 to 1.2 V | buffered output |
| ATEST | 0 to 1.2 V | analog test pad |
| clk, rst_n, code[7:0], test_en, strobe, sel_lad | VDDD logic | sequencer inputs |

## Operation

With test_en low, dac follows code one clock later. With test_en high, dac holds and every rising
strobe (after a two-flop synchronizer) adds one, wrapping from 255 to 0. On entry the sequencer
precharges ATEST from OUT in two steps, 6000 clocks through about 330 kohm and then 300 clocks
through about 11 kohm, and then always closes the buffered path, whatever sel_lad says. It holds that
path for 50 clocks, so that ATEST settles through the isolation resistor, and only then follows
sel_lad, so a high sel_lad reaches the ladder path by an ordinary path change. A path change turns
both path gates off for one clock, and leaving test mode turns every gate off. At a 50 MHz clock the
buffered path closes 126 us after test_en rises and the ladder path, when selected, about 1 us
later. The tester then waits 2 us a step on the buffered path and 5 us on the ladder path.

While the ladder path is selected, the tester's 10 Mohm loads the 9 kohm ladder, so OUT reads about
0.2 LSB low at full scale until that path is turned off again.

When VDDA powers up while VDDD is absent, every level shifter comes up low, so the code is 0 and
every test gate is off. A level shifter that is already running keeps its state when VDDD is
removed.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the scripts that typed out the regular ones |
| layout/ | the Magic script that draws the core, the GDS finishing step and the layout figure's script |
| spice/ | wesel_analog, the hand-written level above the leaves with estimated wire loads |
| rtl/ | the sequencer |
| benches/ | ngspice decks, one a figure group, and their shared fixture |
| wesel/ | the linearity extractor and the two rule scripts (LU.b, wide-metal spacing) |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the passive crossings, outside CI |
| tests/ | pytest cases, and the planted faults in tests/faults/ |
| doc/ | the design review, the layout, the crossings, the mismatch record and notes on design failures |

The benches assemble the kit's analog pad without its two dantenna parts (the DCNDiode and the
small diode of the secondary protection). Their ngspice model stops test-mode transients with a time
step too small, as the design failure note "Analog pad diode stops transient runs" describes, and the
item stays on the pending list.
