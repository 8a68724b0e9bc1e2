Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it and who read only the specification, the plan and the locked rows. They worked concrete cases by hand and reported only faults that they could show. The table keeps each finding, what was done about it, and the run that covers it. Runs named "CI" are the whole ``signoff run signoff/vco.toml`` that ``make test`` makes. Figures before the section on the first cut are from the schematic with estimated wire loads. Figures in that section name their netlist.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff code at -10 C, 1.26 V and vcont 1.0 V, and ss code at 100 C and vcont 0.2 V: the varactor transition moves with the PMOS threshold and rppd while the trim only recentres the frequency, leaving 0.2 to 0.7% of tuning margin or less.
     - serious
     - The varactor gate biases come from the reference diode through rppd and a replica of the varactor PMOS, and the frequency span is symmetric about vcont 0.6 V. The high step follows the PMOS threshold through the replica, but the low bias sits near ground and does not (see C4).
     - tuning_low and tuning_high at every corner (CI), and the crossing runs of 2026-12-25 (design notes).
   * - R2
     - ss transistors with bcs passives at -10 C: the old corners paired ff transistors with bcs passives, so the real frequency extremes were in no corner.
     - serious
     - The corners are tt, ss_cold (ss, bcs, 1.14 V, -10 C), ss_hot (ss, wcs, 1.14 V, 100 C) and ff_hot (ff, wcs, 1.26 V, 100 C).
     - band_reach, trim_accuracy and the tuning rows at every corner (CI).
   * - R3
     - tt with 2.5 GHz at code 8 puts code 0 at +9.0% and code 15 at -6.3%.
     - serious
     - 2.5 GHz sits between codes 7 and 8 at tt. The centring capacitor was set after the bank was sized.
     - function_tt and band_reach at tt (CI).
   * - R4
     - ss_hot at 0.7 mA: 90 fF per side allows only about 30 um of pair and 8 mS.
     - serious
     - The pair budget is 220 fF per side. At l = 0.13 um the tables need 118 um for 9.5 mS, which exceeds 220 fF. After the repairs of P8 the pair is 36 fingers of 2 um per device on a 1.6 mA tail (8.06 mS and 197 fF per side at ss_hot, extracted).
     - The pair testbench at ss_hot (CI prints gm_ms and c_side_ff), and startup_time at ss_hot (CI).
   * - R5
     - ss_hot with enable by charge sharing: closing a pass switch drops the tail gate and 15 to 29% of the tail current for several filter time constants.
     - serious
     - The mirror gate and filter stay biased in standby, and series switches above the mirror cut the current. The planned always-on copy in the reference branch was removed (see C2).
     - startup_time and startup_ripple at every corner (CI).
   * - R6
     - The start-up estimate used the kick's charge instead of its content at 2.5 GHz, and a growth time constant twice too long.
     - serious
     - The start-up budget is 8 ns at ss_hot. The measured growth is slower than the estimate, and 90% is reached within 9.0 ns at ss_hot.
     - startup_time at every corner (CI).
   * - R7
     - The model's capacitance sum left out the pair, buffer and wiring, so it read 4.6% high at tt.
     - serious
     - The model sums the coil's capacitance, a core term (pair, buffer input and tank bus), a varactor table against vcont and a bank table against code, all from driven runs at the tank amplitude at the same corner, with a harmonic correction (see P1).
     - model_agreement at every corner (CI of 2026-12-25 at 11:42, 12:47 and 13:09 UTC, 0.008 to 0.032%), tests/test_tables.py and tests/test_model.py.
   * - R8
     - Repeated trims and idle start-ups took most of the CI time.
     - serious
     - The tuning bench trims once per corner, steady runs start with en high and stop at 30 ns, and the trim reuses its readings (at most five).
     - CI time, recorded in the README.
   * - R9
     - A pushing deck with fixed supplies gave the stretch row no figure.
     - serious
     - The stretch row carries the same reason as the binding row, and the deck writes its supplies as fixed expressions.
     - pushing_stretch is measured at every corner (CI).
   * - R10
     - Kvco at vcont 0.6 V is up to twice the average over the window.
     - minor
     - The varactor is split into two halves with staggered gate biases (see A3).
     - kvco_centre, the project's own row (CI).
   * - R11
     - A plain PMOS mirror into vbias moves it by about 20 mV per volt of supply.
     - minor
     - The biases have no path from vdd (see C3).
     - pushing at every corner (CI).
   * - R12
     - The buffer mirror needs no branch of its own.
     - minor
     - The buffer tail mirrors the reference diode directly.
     - power at tt (CI).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At vcont 1.0 V the trimmed VCO gives 2.40 GHz at 100 C and 2.46 GHz at -10 C. A global minimum prints 2.40 and passes, although the cold part cannot reach 2.425 GHz.
     - serious
     - f_low_ghz is the highest over supply and temperature points of each point's lower frequency, and f_high_ghz the lowest of each point's higher frequency.
     - tests/test_measure.py, with the worst point first and last, and the tuning rows (CI).
   * - A2
     - A signed error of -4% or a pushing of -100 MHz/V passes a row that has only a maximum.
     - serious
     - error_pct, push_mhz_per_v and kvco_mhz_per_v are magnitudes.
     - tests/test_measure.py with deviations of either sign, and the pushing and kvco decks, which take abs().
   * - A3
     - Kvco reaches twice its average at vcont 0.6 V, where the PLL locks, and no row bounds it.
     - serious
     - Each varactor is split into two halves whose gate biases sit one PMOS VGS apart, and the project's row kvco_centre bounds the slope between vcont 0.5 and 0.7 V to 250 to 450 MHz/V.
     - kvco_centre at every corner (CI), met with 320 to 409 MHz/V. The low end of the curve is open (see C5).

Changes to the architecture
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Source-side enable switches: in standby the mirror sources float up, and the enable edge pulls the filtered gate from 0.59 V to 0.45 V through Cgs (tt, t90 17.0 ns).
     - serious
     - The switches sit between the pair's common source and the mirror drains.
     - startup_time at every corner (CI).
   * - C2
     - The always-on copy of a switch unit in series with the reference diode passes only 150 uA at ss_cold, and the iref pin rises to 3.0 V.
     - serious
     - The copy was removed. With the switches above the mirror, the mirror ratio does not depend on their drop.
     - osc and trim at ss_cold (CI).
   * - C3
     - vbias from a PMOS mirror into rppd moves with the supply (145 MHz/V of pushing at tt).
     - serious
     - The biases are taken from the reference diode's gate through rppd and a replica PMOS, with no path from vdd.
     - pushing at every corner (CI).
   * - C4
     - ss transistors with bcs passives, trimmed at 27 C: with vblow near ground and vbhigh one PMOS VGS above it, the high C-V step moves about twice as far as the PMOS threshold, and a half-split varactor swings 377 to 438 fF against the 520 fF of the plan. Stacking the plan's allowances for trim, temperature and supply leaves about zero tuning margin.
     - serious
     - vbhigh was lowered by a larger rppd (110 kohm), which moves both steps down and balances the span about vcont 0.6 V. The whole-VCO tuning runs, which include temperature and supply, now meet both rows with 1.9% and 1.3% of margin. A 10% larger varactor was tried and took the slope row over 450 MHz/V at ss_cold, so the size was kept.
     - tuning_low and tuning_high at every corner (CI), and the crossing runs of 2026-12-25 (design notes).
   * - C5
     - ss_cold near vcont 0.2 V: the high half's gate at 0.52 V sits above its well, so that half moves towards accumulation. At code 8 the frequency is 2.7239, 2.7253 and 2.7225 GHz at vcont 0.10, 0.15 and 0.20 V, so Kvco falls to about 55 MHz/V at 0.2 V and reverses below 0.15 V.
     - serious
     - vbhigh is now 0.46 V at ss_cold. The same sweep gives 2.7422, 2.7426 and 2.7389 GHz, so the slope at 0.2 V is 74 MHz/V and the curve is monotonic over the specified 0.2 to 1.0 V. On the drawn core the curve is flat below 0.15 V at ss_cold (52 MHz/V at 0.2 V). vcont below 0.2 V is outside the operating conditions, and the datasheet says so.
     - A vcont sweep from 0.1 to 0.3 V at ss_cold, run outside CI.

Review of the first cut
-----------------------

The first cut was reviewed after it landed, by running it as a new user would and by an independent review given only the specification, the plan and the circuit. These findings were repaired before the blocks were drawn, and the layout was then drawn on the repaired circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ss_cold: the pair's capacitance at the tank amplitude is 36 to 42 fF per side below its small-signal value, so a model with a small-signal core term reads 1.13% low.
     - serious
     - The core term is sensed in runs of the whole tank on its coil with the differential voltage forced at the balanced amplitude, one at each vcont of the table, because the tank's common-mode swing at twice the frequency (34 to 51 mV) lowers the pair's capacitance by a further 24 fF at tt and depends on vcont. An isolated block with a clamped common mode cannot show either. The varactor and bank are driven alone with the same differential and common-mode waveform.
     - model_agreement at every corner (CI), and the design notes.
   * - P2
     - The pair at tt: extraction changes the devices (pre_layout=0, one device per finger), not only the wiring, and device probes do not reach the extracted netlist.
     - serious
     - Tank devices are written finger by finger with the kit's m and the drawn junctions, the pair's figure is read from an AC transfer, and every drawn block's testbench was run on the schematic and on the extracted netlist. The whole-VCO rows run on the project's merged extraction, which matches Magic's finger-by-finger netlist to 0.001% in frequency.
     - pair, varactor and bank testbenches on both netlists (design notes), and every whole-VCO row (CI).
   * - P3
     - The osc testbench took 88 s on an emulated finger-by-finger netlist instead of 24 s.
     - serious
     - Measured at 152 s with the pair and varactor extracted. The fingers are merged back by scripts/merge_fingers.py (34 s), and the transient decks set chgtol=1e-13, without which the RF bank switches took ten times the steps.
     - CI time, recorded in the README.
   * - P4
     - tt: with the RF variant the varactor halves of 0.5 um have a Q near 3, and the buffer swing fell from 451 to 347 mVpp.
     - serious
     - The pair, the varactors and the bank switches are on rfmode=1. The varactor is 25 fingers of 4 um by 0.4 um a half (Q 17.9 at tt), and the project row varactor_q holds its worst Q to at least 10.
     - varactor_q, swing and startup_time at every corner (CI).
   * - P5
     - The benches drive vcont through 10 kohm, which alone gives about -109.6 dBc/Hz, and gate noise was referred to ground.
     - serious
     - The gatenoise and noise testbenches drive vcont from a noiseless source with a loop-filter capacitor and take .noise across each varactor (gate against vcont). The noise testbench prints Kvco times a stated vcont density (12.9 nV per root hertz, the noise of 10 kohm) as a line of its own, with Kvco at the offset (321 MHz/V at 1 MHz against 380 MHz/V at DC), -110.7 dBc/Hz at tt, outside the sum.
     - gate_bias_noise and phase_noise at tt (CI), and the datasheet.
   * - P6
     - tt, code 8: 100 kohm gate resistors give about -109 dBc/Hz at 1 MHz from the varactor biases.
     - serious
     - The gate resistors are 1.5 Mohm of rhigh. The gatenoise testbench measures the gate sensitivities itself (130 and 74 MHz/V at tt) and gives -120.4 dBc/Hz for all four gates.
     - gate_bias_noise, at most -119 dBc/Hz at tt (CI).
   * - P7
     - ff transistors, bcs passives, -10 C, 1.26 V: kvco_centre read 459.5 MHz/V against its 450 maximum.
     - serious
     - The crossings were run again on the repaired and drawn core. The same case now gives 418 MHz/V, and every row held at all seven crossings, so no crossing row was added.
     - ``make crossings`` on 2026-12-25 at 08:57 UTC, recorded in the design notes.
   * - P8
     - ss_hot: 9.5 mS of pair conductance and 220 fF of pair load cannot both hold at 1.4 mA.
     - serious
     - The tail is eight units (1.6 mA) and the pair 36 fingers per device. pair_load is met, and pair_gm stays pending at 8.06 mS after three recorded attempts.
     - pair testbench at every corner (CI), and the design notes.
   * - P9
     - .noise at the balanced operating point counts the pair at its small-signal gm and sees no tail noise near twice the oscillation frequency.
     - minor
     - The noise testbench's log and the datasheet label the figure as an estimate from .noise and the tank and state both limits. The Leeson term is checked by hand in the design notes.
     - phase_noise at tt (CI), -114.46 dBc/Hz in the noise testbench run of 2026-12-25 at 11:10 UTC.
   * - P10
     - Above the gate-bias corner the in-loop Kvco is about 0.85 of its DC value.
     - minor
     - The datasheet gives Kvco against modulation frequency at tt, from an AC run of the varactor with its bias generator weighted by the measured gate sensitivities. With 1.5 Mohm gate resistors the corner is near 50 kHz.
     - ``make datasheet`` of 2026-12-25 (runs G1, A1 and K1 in the datasheet records): 374.1 MHz/V at DC and 316.4 MHz/V above 300 kHz at tt, 0.85 of the DC value, with at most 4.7 degrees of lag near 40 kHz.

Review of the model and the noise estimate
------------------------------------------

The model, its testbench, the phase-noise estimate and the third planted fault were reviewed by a reviewer who had no part in them, with the specification, the plan and the project. The reviewer ran the model and transistors at 29 points off the judged one, the faulted model testbench and the noise testbench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The harmonic correction weighted each harmonic by n/(n^2 - 1) instead of n^2/(n^2 - 1), three times too small at tt (-78.6 against -247.1 ppm), and its unit test certified the wrong value. A numerical tank with a tanh limiter gave -1275.6 ppm against -1274.9 ppm from the corrected formula.
     - serious
     - Corrected, with the test's known answer changed to -2.25e-4.
     - tests/test_tables.py, and model_agreement at every corner (CI).
   * - M2
     - The third planted fault (a unit of bit 2 left out) leaves model_agreement at 0.028%, because code 8 does not use bit 2. It is caught only by the bank's own linearity row.
     - serious
     - Kept as it is. The fault moves the model's bank table (codes 3 and 4 both at 907.2 fF per side at tt in the faulted model run) and is caught by a short testbench (bank_dnl, 0.796 steps against 0.5), as the plan asks. Aiming it at the model testbench would rerun about 40 minutes of CPU in every CI run.
     - bank_dnl in the bank's configuration (CI), and the faulted model run of the review.
   * - M3
     - Off the judged point the model read up to 0.60% high at vcont 0.2 V (ss_cold, code 0), because the tank amplitude and the core's capacitance change with vcont.
     - minor
     - The core term is a table against vcont, the core and varactor carry amplitude slopes, and the model applies them at its own amplitude. At tt the model now lies within -0.06 and +0.14% of 14 transistor points.
     - The design notes, and the datasheet's transistor points beside the model curves.
   * - M4
     - The Leeson term took F against the tank's own .noise power, 1.10 times the thermal noise of its loss, so it read 0.4 dB low.
     - minor
     - F is now referred to the thermal noise of the differential loss.
     - phase_noise at tt (CI).
   * - M5
     - The vcont line used the DC Kvco at 1 MHz, where the gates follow vcont by 0.20 (low halves) and 0.08 (high halves), so the line read 1.5 dB high.
     - minor
     - The noise testbench measures how far each gate follows vcont at the offset in the same AC run and weights the gate sensitivities by it.
     - The noise testbench at tt (kvco_1mhz_mhz_per_v, pn_vcont_dbc).
   * - M6
     - The model's amplitude at the judged point was 0.8% below the balance, because its pair factor came from the core's sensed conductance and not from the loss sum that the model uses.
     - minor
     - The pair factor is set from the model's own loss sum, so the model gives the balanced amplitude at the judged point.
     - tests/test_model.py and the model testbench (model_amplitude_v).
   * - M7
     - The pending list still named the model, the noise estimate and the third fault as not built.
     - minor
     - The pending list was updated.
     - signoff/pending, which CI prints.

Review of the drawn core
------------------------

The drawn pair, varactor and bank were reviewed after the model and the datasheet landed, by running the project as a new user would, measuring the GDS with the PDK's sheet and via resistances, and running more crossing corners. The plan for the whole macro was then reviewed by hand. Runs named "CI" are the whole ``make test`` of the clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ss_cold: tuning_high is 2.5851 GHz, 3.39% above a trim that landed 0.011% from 2.5 GHz. A trim that lands anywhere within half a step could break the row.
     - serious
     - The varactor's low half is 30 fingers and its high half 20, because the reach above the trim is the short side once 100 C takes about 0.45% of it. The project rows tuning_reach_up and tuning_reach_down hold at least 3.7% above and below the trimmed frequency at every corner (S3).
     - tuning_reach_up and tuning_reach_down at every corner (CI), tests/test_measure.py (worst point first and last, reach of either sign), and the design notes.
   * - D2
     - The pair's drains reach TopMetal2 through one via stack per side, 12.3 ohm (26 ohm at the high-resistance corner), which the capacitance-only extraction cannot show.
     - serious
     - The drain straps are Metal1 and Metal2 over the whole row, with a Via1 block over every unit and one tower to TopMetal2 per side. The worst finger reaches its port through 0.985 ohm at the high-resistance corner with 218.8 fF per side at ss_cold. Three rounds of layouts traded the resistance against pair_load, and the design notes keep every try.
     - ``make paths`` in ``make test`` (scripts/tank_paths.py), and pair_load at every corner (CI).
   * - D3
     - ss_hot: the 338 um bank row's tracks and straps bring each bit's Q to about 49.5 once counted, under bank_unit_q's 50.
     - serious
     - The bank is folded into two mirrored rows on a central TopMetal2 trunk with the centring capacitors beside the port and 3 by 7 or 3 by 8 TopVia2 per strap column.
     - ``make paths`` (each bit's Q at ss_hot with its path counted, from the bank testbench run at ss_hot), bank_unit_q_block and bank_dnl (CI).
   * - D4
     - The varactor's n-wells (about 0.13 pF to the substrate) put about 11% of the local substrate voltage on vcont. The wells had ties on three sides and the pair had no n-well ring.
     - serious
     - Closed substrate-tie rings around the pair and the varactor, and an n-well ring on vdd around the pair, which gains a vdd port. The PDK has no model for a plain n-well junction, so the junction stays out of the schematic and its computed value is stated in the datasheet with the vcont pin's capacitance and leakage.
     - DRC and LVS of vco_pair and vco_varactor, ``make rules`` (CI), and the vcont_pin testbench (CI, datasheet pin table).
   * - D5
     - ``make sim`` on a fresh clone stops with "there is no file build/merged/vco_pair.spice".
     - serious
     - ``make sim`` builds the drawn blocks and their merged extractions first.
     - ``make sim`` on a fresh clone, recorded in the README.
   * - D6
     - The tank bus between the blocks is an estimate of 40 fF per side with no inductance, because the macro has no top-level layout.
     - serious
     - Open: the assembly of the whole macro draws and extracts the bus and puts its computed R and L into the testbench fixture.
     - signoff/pending (macro-layout).
   * - D7
     - ss_hot: pair_gm is 8.06 mS against 9.5 mS after three recorded attempts.
     - serious
     - The row names the records of its three attempts (doc/records, rerun on 2026-12-25) as out_of_reach and stays on the pending list with its best figure.
     - pair_gm at ss_hot (CI), printed as unmet and recorded as out of reach in the clean-clone CI run of 2026-12-25 at 18:23 UTC.
   * - D8
     - ``make datasheet`` on a build without a compiled model fails all four model runs ("lcvco.osdi is missing"), and ``make crossings`` had no dependencies either.
     - minor
     - Both targets depend on the merged extractions and the compiled model.
     - ``make -n datasheet`` on a fresh clone of 2026-12-25, 18:20 UTC, which lists the extractions and the model's compilation before the script (design notes).
   * - D9
     - The datasheet's start-up run stayed at ss_hot and called it the slowest corner, while the repaired blocks start slowest at ff_hot (9.26 ns against 8.68 ns).
     - minor
     - The start-up run is at ff_hot, and the records take the slowest corner from the rows run they read and say when the two differ.
     - tests/test_datasheet.py (slowest start-up corner), and the datasheet records of 2026-12-25 18:49 UTC (run U1 at ff_hot, 9.259 ns).
   * - S1
     - A flat extraction of the macro would cut off the nets and instances that gatenoise, noise and model reach into.
     - serious
     - Open: the extracted macro will be hierarchical, the leaf extractions under the schematic's instance names plus the assembly's wiring.
     - signoff/pending (macro-layout).
   * - S2
     - The 337.9 um bank row does not fit a 200 by 275 um macro.
     - serious
     - The folded bank is 189.8 by 70.1 um.
     - The bank's DRC and LVS (CI) and the block table in the README.
   * - S3
     - A reach of 3.5% is less than 3% plus a 0.53% trim residue.
     - serious
     - tuning_reach_up and tuning_reach_down are at least 3.7%.
     - The two rows at every corner (CI).
   * - S4
     - The CI budget rested on the first cut.
     - minor
     - The time of each clean-clone CI run is recorded in the README.
     - The README's results section.
   * - S5
     - The tank-path repairs had no covering run, so a later redraw could bring the resistance back unseen.
     - serious
     - scripts/tank_paths.py measures every tank path from the GDS in ``make test`` and fails on a breach, with tests of known answers.
     - ``make paths`` and tests/test_tank_paths.py (CI).

Review of the tank paths
------------------------

The repaired leaves were measured from their GDS and their testbenches: copies of the GDS were mutated and run through the tank-path script, and the bank's Q and the vcont pin were traced with small decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each bank unit plate reached its switch through 7 single cuts of Via4 to Via1: 5.1 ohm per plate (11.4 ohm at 20 ohm a cut), twice in series with every unit, which took each bit's Q at ss_hot from 55.5 to 40.6. A GDS copy with 6 of the 7 cuts removed gave a byte-identical tank-path table, because no leg was declared there.
     - serious
     - Each plate reaches its switch rows through via arrays beside the plate's edge, with Metal2 to Metal4 bars that every row of the plate shares: 0.595 ohm per plate (1.25 ohm at the high corner at 100 C). The plates' stacks are declared legs, and their resistance is in the merged netlist.
     - ``make paths`` (every cut of every bottom plate in a declared leg, each bit's Q at the high corner), bank_unit_q and bank_unit_q_block with the resistance in the netlist (CI), and tests/test_tank_paths.py (a plate whose stack is undeclared fails, and a window with cuts removed counts fewer).
   * - T2
     - Each varactor half's gate node ran through a 1.11 um Metal2 trunk with 6 to 9 cuts a level to a 0.26 um Metal1 bar that fed 30 fingers from one end: about 9.6 ohm, which would take the worst varactor Q towards 7.5.
     - serious
     - Each half sits under its coupling capacitor, and its gate bar is a stack of Metal1 to Metal5 plates with 288 to 432 cuts a level into the capacitor's bottom plate: 0.098 ohm (low half) and 0.143 ohm (high half) in the netlist. The vcont return between the sides, found on the way (2.05 ohm on a 2 um Metal2 bus), now runs on a TopMetal1 strap and is declared too (0.213 and 0.230 ohm).
     - varactor_q and varactor_q_block at every corner with the resistance in the netlist (CI), and ``make paths`` (every cut of the gate nodes declared).
   * - T3
     - The tank-path script measured only what each block declared, counted cuts inside a window whether or not its metals enclosed them, and printed "met" for legs that carried 0 mA.
     - serious
     - The script extracts the GDS's nets with KLayout's LayoutToNetlist and fails where a cut of a tank net or of a branch's far plate lies in no declared window or stub, where a metal piece of such a net carries current along it with no declared strip, or where a window counts cuts that its metals do not enclose. Each leg carries the RMS tank current of an osc run at ff_hot (2 pi f C V of its sources) with the pair's DC, and a leg without current prints no density.
     - ``make paths`` (CI) and tests/test_tank_paths.py (undeclared stack, undeclared strip in series, cuts without their metal, stubs, the RMS current of a known source, a leg without current).
   * - T4
     - The computed wiring resistance reached no simulation, so no row saw the loss of T1 and T2.
     - serious
     - Each declared branch names its netlist element, and ``make merged`` places its power-equivalent series resistance there (RWIRE, typical values with the sheets' tc1), so every row on the extracted blocks sees the wiring loss. The high-resistance corner stays a gate of ``make paths``.
     - Every row on the extracted blocks (CI), tests/test_wire_resistors.py, and the table with and without the resistors in the design notes (Wiring resistance in the simulated netlists).
   * - T5
     - The bank's tankp and tankn differed by 3.48 fF, because bit 0's point image was a vss-tied dummy.
     - minor
     - The image slot holds a unit drawn and wired as bit 0's with its enable tied low. The extracted tank nets differ by 0.085 fF, and the band was recentred.
     - The bank's LVS (CI), and the extracted netlist's tank capacitance (design notes).
   * - T6
     - bank_unit_q, delta B over delta G between a bit on and off, is not a Q and rewards off-state loss: removing the pull-ups took it from 56.6 to 46.6 at ss_hot while the on-state Q was 64.8. The pull-ups' comment did not hold.
     - serious
     - The bank_q testbench senses each unit's own current and judges each bit's on-state and off-state Q, with delta B over delta G printed for information. On the RF model the strong pull-ups were lossy lines (off-state Q 21 at tt), so each pull-up is now held in weak inversion by a diode bias per row, with every device on the plates on the RF model: lowest off-state Q 193.3 (ff_hot) and on-state Q 59.38 (ss_hot), extracted.
     - bank_unit_q and bank_unit_q_block on the bank_q testbench at every corner (CI), the undersized-switch fault, and tests/test_bank_q.py.
   * - T7
     - The vcont pin's capacitance depends on frequency (2.525 pF at 1 kHz, 2.277 pF at 100 kHz, 2.243 pF at 1 MHz at tt and vcont 0.6 V, corner near 37 kHz), so a loop filter designed on the 100 kHz figure is 11 to 13% off below 40 kHz.
     - minor
     - The vcont_pin testbench sweeps the pin from 100 Hz to 10 MHz at vcont 0.6 V and gives its capacitance at 1 kHz, 100 kHz and 1 MHz with the gate-bias corner, which the datasheet's pin section states.
     - The vcont_pin testbench at every corner (CI) and the datasheet's pin section.
   * - T8
     - Fast vdd changes reach the varactor gates through their coupling capacitors and push far beyond the steady figure; early readings after power-up are high.
     - minor
     - The datasheet states both and asks 100 us after power-up.
     - No testbench shows it.
