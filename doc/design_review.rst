Design review
=============

The plan was reviewed before any design work by reading it against the specification and working
concrete cases through it by hand. Findings R1 to R6 came from the first review. R7 to R10 came from
a second reading of the plan and the specification, in which nothing was simulated. R11 to R13 came
from a review of the first cut's netlists, benches and runs, and the findings of that review that are
not in the plan follow in the second table. R14 to R22 came from a third review, of the design after
the corners, the drawn core and the model, and follow in the third table. Every finding
below held for the plan. The table gives the fix, the run that covers it and what that run showed.

A run named "sim" is ``signoff sim signoff/wesel.toml BENCH --corner C --samples 0`` (no mismatch)
on the schematics with estimated wire loads, made on 2026-12-25 while the pad fixture and the
operating-point guesses were still being settled, as the design failure notes describe. None of those
changes touches the ladder, buffer or shifters that lin and settle measure. A run named "CI" is the
whole ``signoff run signoff/wesel.toml`` of ``bash .ci/run`` on a clean clone of commit 80db023 on
2026-12-25, with mismatch where the rows ask for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - run and result
   * - R1
     - critical
     - Switch resistance in every 2R leg gives a mid-scale DNL of (256/3) r/2R, 0.18 LSB at the
       first plan's 40 ohm, and the VREFH switch has the least overdrive at slow_cold.
     - Each switch at most 10 ohm at its own worst corner and the pair within 5 ohm. The VREFH
       switch is 400 um wide, the VREFL switch 240 um.
     - lin sim prints the 127 to 128 DNL and both switch resistances. In sim the mid-scale DNL and the VREFH and VREFL switches
       were -0.027 LSB, 5.7 and 5.8 ohm at tt, -0.026 LSB, 6.8 and 5.5 ohm at slow_cold, -0.032 LSB,
       5.9 and 6.6 ohm at fast_hot, and -0.040 LSB, 8.5 and 7.4 ohm at fast_hot with VDDA 3.0 V.
       The model's test (tests/test_model.py) checks the nodal solve against (256/3) r/2R within
       5% at 10 and 40 ohm. In the datasheet run (``signoff run signoff/wesel.toml`` on commit
       88c7322, 2026-12-25) the ladder bench, without mismatch, gave switches of at most 6.8 ohm
       (VREFH, slow_cold) and 6.6 ohm (VREFL, fast_hot) and a ladder DNL of 0.027, 0.026 and
       0.032 LSB (rows switch_high, switch_low and ladder_dnl of the project's own). The ladder's
       INL without mismatch, 0.030, 0.030 and 0.032 LSB, is just above the plan's 0.03 LSB at tt and
       fast_hot.
   * - R2
     - critical
     - At code 3 the driver leaves saturation and its gate must rise. A strong-inversion driver
       behind a 40 dB first stage reads code 3 high by 2 mV to 6 mV, up to 1.2 LSB of INL.
     - Driver in weak inversion (50 um by 0.5 um, 30 in parallel), first stage with long channels.
     - lin sim prints V(OUT) - V(lad) at codes 3 and 40, the driver gate and the pair's margin
       above saturation at code 3. In sim at tt, slow_cold, fast_hot and fast_hot with VDDA
       3.0 V, V(OUT) - V(lad) moved by 0.10, 0.05, 0.36 and 0.19 mV from code 3 to code 40, the
       driver gate sat at 0.66, 0.71, 0.59 and 0.54 V, and the pair kept 0.65, 0.61, 0.68 and
       0.58 V above saturation. INL without mismatch was 0.032, 0.031, 0.077 and 0.047 LSB. In
       the datasheet run the model's INL agreed with the transistor INL of the same sample within
       0.0006 LSB at every corner (model_inl, 4 samples).
   * - R3
     - serious
     - At slow_cold the bias current falls to a quarter or half of typical, so slew, linear settling
       and recovery from code 0 could reach 0.8 us to 1.5 us.
     - Budget at slow_cold, unity-gain frequency at least 7 MHz at every corner, falling edge into
       code 0 measured on its own.
     - settle prints, for each edge, the delay before OUT moves (level shifter and recovery of the
       loop from code 0), the slew and the linear part. In sim the settling time was 261 ns at tt, 479 ns at slow_cold,
       292 ns at slow_cold with VDDA 3.6 V and 312 ns at fast_hot. The worst edge at slow_cold is
       the rise (78 ns delay, 188 ns slew, 213 ns linear), and at fast_hot the fall into code 0
       (3 ns, 27 ns, 282 ns). In sim stab gave 16.4, 9.3 and 20.5 MHz of unity gain at code 128 at
       tt, slow_cold and fast_hot, and 2.0 MHz to 2.6 MHz at code 3, where the driver leaves
       saturation, with 78 deg to 85 deg of margin there. CI: settle 261, 479 and 312 ns.
   * - R4
     - serious
     - With every test gate off the tester's 50 pF discharges to 0 V, and closing a path gate on it
       pulls OUT down by about 1 V.
     - ATEST is precharged from OUT before a path gate closes (see R7), and the path gates have
       slow, filtered gate edges.
     - entry is a row of the project's own (entry_out at most 0.5 LSB, entry_atest at most
       128 us), run at code 255 on both paths with a path change and the exit. In CI the largest movement of OUT was 0.38 LSB at
       tt, 0.47 LSB at slow_cold and 0.46 LSB at fast_hot, each at test entry, and at most 0.35 LSB
       at a path change or the exit. ATEST came within 0.25 LSB of OUT 126.1 us to 126.2 us after
       test_en rose.
   * - R5
     - minor
     - A running latch keeps its state when VDDD is removed, so the plan's claim of code 0 without
       VDDD holds only when VDDA powers up while VDDD is absent.
     - Claim narrowed, and the README states the other case.
     - startup ramps VDDA a second time with VDDD held at 0 V (rows startup_code and
       startup_gates). In CI the code stayed 0 and no test gate came on at tt, slow_cold and fast_hot.
   * - R6
     - minor
     - A 77 um by 2 um unit is 10.0 kohm at typical and 11 kohm at wcs, above 10 kohm.
     - Unit rppd of 3 um by 103 um.
     - lin prints R from the ladder's operating point. In sim R was 8.92 kohm at tt, 9.74 kohm at slow_cold and 8.15 kohm at fast_hot.
   * - R7
     - serious
     - One precharge resistor cannot both bring ATEST within 0.5 LSB of OUT against the tester's
       10 Mohm (it needs under 20 kohm) and keep the buffer's transient load small (it needs over
       260 kohm). Closing the path then moves OUT by about 1 LSB.
     - Precharge in two steps: 6000 clocks through about 330 kohm, then 300 clocks through about
       11 kohm, then the path gate. Resistors on the OUT side of their gates.
     - entry, as for R4. In CI the entry movement at slow_cold was 0.47 LSB on both paths
       alike, so it comes from the precharge steps rather than from the path gate. The path
       changes and exits stayed at or below 0.35 LSB at every corner.
   * - R8
     - serious
     - The specification binds the 100 kHz rejection on the extracted buffer, but a configuration of
       kind models judges the schematic only, so a drawn core with a miswired well or mirror would
       pass every row.
     - A configuration of kind analog for the drawn core (wesel_bias with wesel_buffer), with DRC,
       LVS and the psrr_100k, pm and startup rows on the extracted netlist.
     - signoff/wesel_core.toml judges DRC, LVS, psrr_100k and the project's own pm and startup
       rows on the extracted core alone (doc/layout.rst). Core run: drc 0 errors, lvs match on
       both cells, psrr_100k 43.2 dB at worst (slow_cold), pm 70.6 deg at worst (fast_hot),
       SIGNOFF PASS. The planted layout fault (pair well on tail) fails lvs there, and the planted
       circuit fault (Rz left out) fails pm.
   * - R9
     - serious
     - A DAC whose output falls with the code, or spans half the range, lies on its own endpoint
       line and passes func, inl and dnl with an error near zero.
     - The extractor rejects a run as invalid unless V(252) - V(3) is positive and within 10% of
       249 VREFH/256. Gain error inside that window is only printed.
     - tests/test_linearity.py has a falling transfer and a half span, each of which must raise
       the invalid-run error, and passes (make test). lin and func both read through this check.
   * - R10
     - serious
     - No bench selects the ladder path, so swapped en_buf and en_lad, or a ladder gate that never
       closes, pass the test-path row.
     - testpath runs through the sequencer with sel_lad low and high at codes 252, 3 and 128. It
       compares ATEST with OUT (row testpath) and with lad (row testpath_lad), and row
       testpath_route measures how far lad moves per ampere of tester current. That is about R when
       the ladder gate carries the current, and near zero or below when it does not.
     - In CI testpath read 0.064, 0.070 and 0.058 LSB on the buffered path
       and 0.014, 0.016 and 0.014 LSB on the ladder path at tt, slow_cold and fast_hot, and lad
       moved by 8.9, 9.7 and 7.3 kohm times the tester current (row limit 4 kohm), close to R at
       each corner.
   * - R11
     - serious
     - After the second precharge step ATEST rests about 1.6 mV below OUT against the tester's
       10 Mohm. Closing the ladder gate on that residue pulls lad, and OUT with it, most of the way
       to ATEST, and the buffer's random offset adds to the jump.
     - The buffered path always follows the precharge and holds for 50 clocks, and the ladder path
       comes only by an ordinary path change. The precharge gates got their own edge shaping (a
       capacitor at the tap of the first step's resistor, an rhigh filter on the second step's gate
       lines). The buffer's random offset is held near 0.7 mV one sigma by a pair of eight units a
       side.
     - The new bench ladder_entry starts from the settled buffered path at code 255 and repeats
       the change alone. Without mismatch it moved OUT by 0.20 to 0.25 LSB at the four crossings
       (doc/crossings.rst). entry prints the clocks from the buffered enable to the first ladder
       enable (row entry_ladder_wait), 52 with sel_lad high at tt in sim. lin prints the offset at
       code 128, and the row offset_spread takes its sigma over lin's samples.
       In the extracted run (``signoff run signoff/wesel.toml`` on commit 4fc68d4, 2026-12-25) ladder_entry with four samples moved OUT by 0.199 to 0.250 LSB at fast_hot and
       0.248 to 0.273 LSB at slow_cold, with lad jumping by -0.04 to -0.27 LSB, and
       offset_spread read 0.514 to 0.544 mV.
   * - R12
     - serious
     - The kit draws mismatch in netlist order, so a block deck at lin's seed gives every device a
       different draw from lin's, and a model without ladder mismatch would still agree with the
       transistor INL within 0.25 LSB.
     - Model decks keep lin's netlist and fixture in the same order, and a code-by-code agreement
       row of the project's own.
     - The model bench runs lin's own deck, with more saves and reads, so it cannot differ from
       lin in order or seed. Operating points with mismatch at slow_cold needed gmin stepping, so
       the ladder is read from the transient (design failure note "Model operating points with
       mismatch"). In the datasheet run at tt, sample 1, lin and the model bench both printed
       8845.17255 ohm for unit xr7a, equal within 1e-9. The code-by-code difference of the two INL
       curves was at most 0.0022 LSB over 12 runs (row model_inl_code, at most 0.01 LSB), and at
       least 0.027 LSB in each run with the ladder's mismatch zeroed or doubled, which pytest also
       shows on a recorded sample.
   * - R13
     - serious
     - lin read the pair's saturation margin through device probes inside wesel_buffer, which fail
       once the buffer is extracted and its devices renumbered.
     - lin takes the pair's source-drain voltage from the nodes tail and stage and subtracts the
       largest saturation voltage that the schematic-only bench pairsat printed (0.201 V over the
       corners and crossings). Row pair_headroom holds the margin at 0.05 V or more.
     - In the extracted run (``signoff run signoff/wesel.toml`` on commit 4fc68d4, 2026-12-25), with both layout keys set, lin printed pair_margin_code3 at every corner and
       sample, 0.464 V at worst (slow_cold).

Review of the first cut
-----------------------

These findings came from reading the first cut's netlists and benches and from runs outside CI on
commit 8f89080. The table gives each fix and the run that covers it. A run named "crossings" is
``make crossings`` (doc/crossings.rst), "mismatch" is ``make mismatch`` (doc/mismatch.rst), and
"core" is ``signoff run signoff/wesel_core.toml``, each on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - finding
     - fix
     - run and result
   * - 1
     - Phase margin at the crossings: 49.2 deg at ss transistors with bcs passives and 51.5 deg at
       fast_hot with VDDA 3.0 V, and a unity-gain frequency of 16.4 MHz at tt against "near
       10 MHz".
     - The mirror and the bias unit shortened to 12u/4u, so the mirror's pole moves from about
       11 MHz to about 40 MHz. Tail four bias units, output stage twenty, Rz about 3 kohm. Later
       the pair at eight units a side with Cc at 2.9 pF (finding 3). Row pm_low_supply of the
       project's own keeps stab at VDDA 3.0 V at every corner, and row ugf at least 7 MHz.
     - Schematic stab: 71.8, 71.4 and 68.4 deg at tt, slow_cold and fast_hot, and 63.9 deg at
       fast_hot with 3.0 V (sim). Crossings: 62.5 deg at worst (ss_bcs_cold). Unity gain at code
       128 13.8 MHz at tt, 7.6 MHz at slow_cold. Core, extracted: 70.6 deg at worst.
       Extracted run: 71.2 deg at worst (fast_hot), 65.6 deg at fast_hot with 3.0 V, unity gain
       15.1 MHz at tt and 8.1 MHz at slow_cold. The unity-gain frequency at tt is therefore at the
       top of the plan's band of 10 to 15 MHz, not near 10 MHz. The pair's current, and its gm with
       it, follows the PPN branch, and slow_cold reaches only 0.54 of the tt figure in that run.
       A Cc that set tt at 10 MHz would leave slow_cold near 5.4 MHz, below the 7 MHz that settling
       and the 100 kHz rejection need, so Cc is set by the slow_cold floor.
   * - 2
     - Overshoot: the full-scale rise peaked at 1.616 V at slow_cold, above the core domain's
       1.32 V, because the output stage could not follow the first stage's slew.
     - The output stage carries more than the current that the first stage's slew needs into 5 pF
       and Cc. settle prints each edge's overshoot, and row overshoot of the project's own bounds
       it at 120 mV.
     - Schematic settle: at most 22.4 mV (fast_hot, sim). Crossings: at most 15.3 mV.
       Extracted run: at most 17.5 mV (fast_hot).
   * - 3
     - R11, and the 0.465 LSB spike on OUT when the first precharge gate closed at slow_cold.
     - See R11. Each precharge step is measured on its own by entry (pre1_move_lsb,
       pre2_move_lsb).
     - entry in sim at tt: 0.026 and 0.030 LSB for the two steps. The buffer's random offset over
       30 samples: see doc/mismatch.rst.
       Extracted run: the two steps moved OUT by at most 0.054 and 0.053 LSB (slow_cold), and the
       whole entry row by 0.355 LSB at worst (fast_hot), when the ladder path opens at the exit or at a
       change back to the buffered path.
   * - 4
     - R13.
     - See R13.
     - See R13.
   * - 5
     - lin's operating point converged only through ngspice's transient fallback.
     - benches/guesses.inc gives every latch its settled side and the bias, tail, mirror and driver
       gate their levels for the bench's code and path. Every bench that starts from an
       operating point includes it.
     - In the extracted run (``signoff run signoff/wesel.toml`` on commit 4fc68d4, 2026-12-25) no log of any bench (lin, stab, psrr, noise, idd, settle, func, startup, testpath,
       entry, ladder_entry) shows gmin stepping, source stepping or a transient operating
       point.
   * - 6
     - wesel_bias and wesel_buffer were grids of devices joined by net labels, typed out by a
       schematic writer.
     - Both are drawn by hand in xschem with wires, and the writer and its two scripts are
       deleted.
     - netgen compared each redrawn netlist with the one before, device for device, and found
       that the circuits match uniquely (named in the commit that redrew them). The buffer was
       resized in later commits. wesel_ls and wesel_testmux were redrawn the same way later, and
       their three scripts deleted. netgen found both redrawn netlists matching the old ones
       uniquely, and the netlists are identical line for line apart from xschem's path comment.
   * - 7
     - The plan described eleven level shifters, the design has twelve.
     - The plan now says twelve, and plan_shifter_count left signoff/pending.
     - Nothing to run.

Third review, after the corners, the drawn core and the model
--------------------------------------------------------------

These findings came from reading the netlists, waveforms and the CI run of commit 8811f11 and from
runs of that commit. A run named "sim26" is ``signoff sim signoff/wesel.toml BENCH --schematic``
on the schematics of this change on 2026-12-26, at the corners that the entry names. A run named
"CI26" is the whole ``bash .ci/run`` on a clean clone of commit 5d1a83d on 2026-12-26, with the drawn core
extracted and mismatch where the rows ask for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - id
     - severity
     - failing case
     - fix
     - run and result
   * - R14
     - critical
     - CI's simulations took about 11,500 core-seconds for Wesel alone, past CI's two hours on a
       2-core machine once the later configurations are added.
     - .ci/run prints each configuration's wall time and CPU seconds and their total. lin holds a
       code 0.8 us instead of 1 us, and pair_headroom judges lin's mismatch samples instead of three
       runs of its own. testpath's sequencer has a first precharge of 1000 clocks, and 128 is
       reached by loading it in normal mode and entering test mode again instead of by 125
       strobes, which took four fifths of testpath's time. settle_code0 runs four samples at
       slow_cold and fast_hot.
     - A lin run's time is set by its 256 code edges, not by its holds: at slow_cold without
       mismatch it took 103 s at 0.4 us a code and 109 s at 1 us (sim26). Against a 1.6 us hold, the
       0.8 us hold moved no code from 3 to 252 by more than 0.0030 LSB at slow_cold and fast_hot,
       samples 1 and 2 (extracted core, 2026-12-26). Coarser edges (reltol 5e-4, trtol 100 or 70)
       ran lin up to twice as fast but aborted some runs with a time step too small in the pad's
       dpantenna diode, so lin keeps trtol 40. The new testpath printed the old deck's figures to
       the last digit at slow_cold and took 107 CPU seconds instead of 576. CI26: the macro's
       configuration took 9,569 CPU seconds (23 min of wall time on 8 cores) and the core's 47,
       9,616 in all, over the 9,000 that the two may take. The figure stands in signoff/pending
       (ci_core_seconds). The model bench repeats twelve of lin's transients, and its rebuild from
       block decks, which drops those repeats, is the next step. The rebuilt model bench reads lin's records of the same sample
       and takes about 30 s a run. With every leaf drawn and extracted, the CI run of 64e2031 took
       45,985 core-seconds and 132 minutes on this session's machine, where a lin run takes about
       600 s, and ci_core_seconds in signoff/pending records it. The CI run of fcd5aea, with
       Wesel10's configuration added and its lin, func and testpath kept out, took 39,908
       core-seconds (wesel 37,094, wesel10 1,768) and 106 minutes.
   * - R15
     - critical
     - At code 0 the loop rails and the driver's gate winds up to about 1.1 V. Steps out of code 0
       were slow, and settle read the fall's final level while OUT was still falling.
     - At code 0 a switch ties the driver's gate to a rest level, a driver-length diode on one bias
       unit, so OUT rests about 3 mV above VREFL. A code-0 flag from two NOR4 and an AND2 on the dac
       bits and a thirteenth level shifter closes it. settle reads each level where OUT has
       settled, voids the run when OUT moves by more than 0.05 LSB in the last microsecond of a hold,
       and adds 0 to 1, 1 to 0, 0 to 3, 3 to 0, 0 to 127 and 127 to 128. The holds at codes 0 and 1
       last 5 us, so that a loop that winds up comes to rest and fails its row with a value. Rows settle_code0 (at most
       1000 ns, four samples at slow_cold and fast_hot) and settle_fine (every edge to 0.586 mV, at
       most 1000 ns, every corner) of the project's own, and a planted fault that leaves the switch
       out.
     - The old circuit voids the new settle at slow_cold (0.069 LSB in the last microsecond after
       255 to 0, sim26). With the switch, four samples at each of the three corners: every step into
       or out of code 0 within 464 ns to 0.5 LSB, and every edge within 933 ns to 0.586 mV (sim26).
       Code 3 moved by less than 0.01 uV at the three corners (DC sweep of the buffer). The fault
       that leaves the switch out failed settle_code0 with 0 to 1 at up to 1357 ns at slow_cold
       (patched copy, 2026-12-26). CI26:
       settle_code0 at most 451 ns (fast_hot sample 2), settle_fine at most 790 ns (slow_cold), full-scale settle at most 384 ns (slow_cold), and the planted fault rest_switch_left_out caught. In the CI run of 64e2031 the fault failed settle_code0 at slow_cold samples 1, 3 and 4 (1097 ns to
       1409 ns). Those eight runs took 36 minutes of that CI run on two jobs, so the fault now aims at
       settle_code0_nominal, the same figure at slow_cold without mismatch, one run, which the
       patched copy failed at 1281 ns (signoff sim signoff/wesel.toml settle --corner slow_cold
       --samples 0, 2026-12-26).
   * - R16
     - serious
     - Wesel10's bound on V(OUT) - V(lad) over codes 12 to 160 was tighter than the shared buffer.
     - 0.4 mV, Wesel's own bound, in the 10-bit variant's budget.
     - Wesel10's row buffer_bend (at most 0.4 mV) of the project's own: bend10 holds lad by a
       source over the levels of codes 12 to 160 without mismatch and prints the movement of
       V(OUT) - V(lad). The CI run of fcd5aea: 0.373 mV at fast_hot, 0.090 mV at tt and 0.048 mV
       at slow_cold. Wesel10's lin, whose records of lad and OUT would give it over the same codes,
       has not finished a run (signoff/pending).
   * - R17
     - serious
     - A halved path gate for Wesel10 would double the gate's charge at test entry.
     - The gate stays and the isolation resistor becomes a value of each product.
     - wesel_testmux10 is Wesel's test mux with the isolation resistor's length halved (1 kohm),
       netlisted from Wesel's by the Makefile, and the path gates are Wesel's. The CI run of fcd5aea:
       Wesel10's phase margin with the test path and tester load at least 66.7 deg (fast_hot). testpath10, run
       outside CI for its cost: the buffered path within 0.173 LSB of OUT (slow_cold, no mismatch).
       Wesel's entry row is unchanged; Wesel10's entry bench is not built (signoff/pending,
       wesel10_entry).
   * - R18
     - minor
     - The segmented ladder's peak reference current and switch DNL were understated.
     - Corrected in the 10-bit variant's plan and budget.
     - tests/test_model10.py: the model's peak VREFH current is at code 469, 238.58 uA with 2 ohm
       sources, equal to a hand solution of the same ladder, and the switch DNL at a thermometer
       carry is within 5% of (256/3) r/2R at 6 ohm. A DC sweep of the segmented ladder alone at tt
       gave 238.1 uA at code 469 (ladder10_dnl's deck with the VREFH current saved, 2026-12-26).
   * - R19
     - serious
     - The model's buffer part was read from the same lin transient that it is judged against.
     - The buffer's transfer from a DC sweep of its input in lin's netlist order.
     - The model bench builds the ladder from the voltages of its named nets at codes 85 and 170
       (every unit and switch conductance by least squares, the scale from the drop across the 2 ohm
       reference sources) and the buffer from a DC sweep of lad at code 255, both in lin's netlist
       order, and reads lin's records only afterwards, for the comparison. pytest: the solve gives a
       drawn ladder's units to 1e-6 and its switches to 1e-4 from its net voltages, and a 0.3 LSB
       error added to the recorded transistor OUT at codes 40, 128 and 200 leaves the prediction
       unchanged while the code-by-code difference rises above 0.25 LSB. In the CI run of 64e2031 the
       model and ladder benches stopped at slow_cold on gmin stepping, and the model's
       code-by-code difference was 0.027 to 0.029 LSB at fast_hot, from open-switch leakage. With
       rshunt in the model's decks and the leakage solved (7a54da3), the same bench commands on that
       run's folders gave at most 0.0027 LSB endpoint and 0.0072 LSB code by code, same_draw at
       most 0.56 uV, and the ladder's own DNL at most 0.0385 LSB.
   * - R20
     - serious
     - wesel_bias's VSSA and vb2 had no metal path to wesel_buffer's, and LVS matched because Magic
       merged the two VSSA pieces through the substrate.
     - Metal3 trunks join vssa and vb2 across the two cells. wesel.connectivity checks that each
       port's labelled pieces form one metal-connected net, run by make rules in CI, with a
       pending row starting with 'tool:' for what LVS cannot see (core_metal_joins). The Metal3 over
       the pair now covers no gate of either half, and the driver is drawn as fifteen two-finger
       units whose drain strips are shared, which halves its drain junction on OUT.
     - The check on the old GDS: vssa and vb2 split in wesel_core (split_nets = 2). On this
       layout: split_nets = 0 on wesel_bias, wesel_buffer and wesel_core, and its pytest cases
       that split a net fail as they must. Extracted M8 drain: 285 um2, was 510 um2. CI26: wesel_core ended in SIGNOFF PASS, with zero DRC errors, an LVS match on both cells and both of its faults caught, and make rules printed split_nets = 0.
   * - R21
     - minor
     - The gain margin was 9.1 to 9.4 dB at fast_hot, with no row, and a failed crossing measure
       could reprint an older value.
     - Rz from about 2.9 kohm to 2.3 kohm (17 um long), which lowers the flat part of the loop gain
       above its zero. stab prints gain_margin_db, row gain_margin of the project's own (at least
       10 dB), and a crossing that is not found voids the run. lin and pairsat take both halves
       of the input pair, at codes 0 and 3.
     - Gain margin on the schematic 10.5 dB at fast_hot before, 12.4 dB after, with the phase margin
       at 64.5 deg at fast_hot and 60.5 deg at fast_hot with VDDA 3.0 V (sim26). Both halves at
       code 0 and 3: at least 0.32 V above saturation (pairsat at five corners and the VDDA
       crossings, sim26). CI26: gain margin at least 11.3 dB (fast_hot), phase margin at least 67.3 deg and 62.1 deg at VDDA 3.0 V, both halves of the pair at least 0.325 V above the 0.201 V bound (fast_hot sample 4).
   * - R22
     - minor
     - Two worst-of picks passed when turned into a signed maximum or a minimum, the reference-drop
       test accepted a factor of 2, and a garbled routing report read as zero violations.
     - pytest cases with unequal values in both orders for func's error and the switch
       resistances, a hand-solved reference drop (88.18 uV at code 255) checked within 0.1%, and
       the flow reads detailedroute__route__drc_errors from the route step's metrics, failing when
       it is missing or not a count.
     - make test in CI26: 171 pytest cases passed. The flow's figures at tt were unchanged (1.632 ns, 0.122 ns,
       0 violations).
