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

Every figure below comes from the transistor schematics with estimated wire loads. Nothing is drawn
yet, so no figure comes from an extracted layout, and the model is not built. Limits are the
specification's. Rows not met or not built are listed in signoff/pending.

The figures come from `bash .ci/run` on a clean clone of commit 80db023 on 2026-12-25, which ran
`signoff run signoff/wesel.toml` with 10 fixed-seed mismatch samples a corner for INL and DNL and
without mismatch for the rest. Each row gives its worst corner.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| INL, codes 3 to 252, with mismatch | at most 1 LSB | 0.121 LSB | fast_hot | met |
| DNL, codes 3 to 252, with mismatch | at most 0.5 LSB | 0.164 LSB | fast_hot | met |
| rejection of VDDA ripple at 100 kHz | at least 36 dB | 52.8 dB | fast_hot | met |
| phase margin into 5 pF | at least 55 deg | 56.3 deg | fast_hot | met |
| phase margin with the test path and tester load | at least 45 deg | 57.9 deg | fast_hot | met |
| full-scale settling to 0.5 LSB | at most 1000 ns | 479 ns | slow_cold | met |
| buffered test path against OUT | at most 0.25 LSB | 0.070 LSB | slow_cold | met |
| VDDA current | at most 400 uA | 250 uA | tt | met |
| output noise, 1 Hz to 1 MHz (stretch, estimated from .noise) | at most 60 uVrms | 18.3 uVrms | fast_hot | met |
| rejection at 1 MHz (stretch) | at least 20 dB | 33.0 dB | tt | met |
| whole macro with its sequencer, at tt | at most 1 LSB | 0.027 LSB | tt | met |
| whole macro with its sequencer | at most 1 LSB | 0.065 LSB | fast_hot | met |
| start-up after a 10 us VDDA ramp | at most 10 us | 0 us | every corner | met |
| model INL against transistor INL | at most 0.25 LSB | | | not built |
| sequencer bench, reset test, setup and hold slack, routing | zero failures, unknowns and violations, no negative slack | | | not built |

Rows of the project's own:

| row | limit | worst | corner | status |
|---|---|---|---|---|
| ladder test path against lad | at most 0.25 LSB | 0.016 LSB | slow_cold | met |
| lad shift per ampere of tester current on the ladder path | at least 4 kohm | 7.3 kohm | fast_hot | met |
| OUT movement at test entry, path change and exit | at most 0.5 LSB | 0.465 LSB | slow_cold | met |
| ATEST within 0.25 LSB of OUT after test_en rises | at most 128 us | 126.2 us | slow_cold | met |
| code after VDDA ramps with VDDD at 0 V | 0 | 0 | every corner | met |
| test gates on after VDDA ramps with VDDD at 0 V | 0 | 0 | every corner | met |

Untrimmed offset and gain error are reported, not bound. Without mismatch, lin gave an offset of
-0.07 LSB and a gain error of -0.06 LSB at tt (`signoff sim signoff/wesel.toml lin --corner tt
--samples 0`, 2026-12-25).

The project is signed off only when `signoff run signoff/wesel.toml` ends in SIGNOFF PASS. It now
ends in SIGNOFF OPEN, which means that every failing item is on the pending list. Those items are the
parts not built yet (model, drawn core, sequencer bench and flow, planted faults).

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
