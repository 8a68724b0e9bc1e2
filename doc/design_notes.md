# Design notes

Each entry is a failure met while the macro was brought up, with its cause and the fix. Figures come from `signoff sim` runs at the corner named. Entries from before the layout was drawn are on the schematic with estimated wire loads, and later ones name their netlist.

## Enable switch below the mirror pulled the tail gate down

With the enable switches between the mirror sources and ground, the first start-up run at tt took 17.0 ns to reach 90% amplitude. In standby the mirror sources floated up to about VGS less the threshold, and when the switches closed, the Cgs of the seven units pulled the filtered gate from 0.59 V to 0.45 V. The gate then recovered with the filter time constant, so the tail current was low for about 10 ns. The switches now sit between the pair's common source and the mirror drains. The same tt run gives 9.0 ns, and the gate rises by 77 mV at the edge through Cgd instead of falling.

## Series copy of the tail switch in the reference branch

The plan put an always-on copy of one switch unit in series with the reference diode. With the switches above the mirror, the copy's source sits at the diode's VGS, so its own VGS is only vdd less 0.57 V. At ss_cold it could not pass 200 uA, and the operating point put the iref pin at 3.0 V with 150 uA in the diode. The copy was removed. The mirror ratio no longer depends on the switch drop, because the switches are outside the mirror.

## Tail switch drop at ss_cold

Switch units of 12 um dropped 84 mV at 200 uA at ss_cold, against the 50 mV budget, because the source sits near 0.44 V and the body effect raises the threshold. The units are now 24 um, and the enable inverter was sized up for the larger gate load.

## Buffer tail in triode at ss_cold

At ss_cold the buffer's common source sat at 0.17 V with its gates at 0.7 vdd, so the three mirror units were in triode and the supply current fell from 2.2 mA to 1.6 mA. The gate bias is now 0.75 vdd and the pair is 24 um wide, which puts the common node above 0.25 V. The worst swing rose from 273 mVpp to 397 mVpp at ss_cold.

## Varactor bias moved with the supply

The first vbias generator mirrored a tenth of the reference through a PMOS mirror into rppd. The mirror outputs see the supply directly, so vbias moved by about 130 mV per volt, and pushing at tt was 145 MHz/V against the 60 MHz/V limit. The bias is now taken from the reference diode's gate, through rppd and a diode-connected replica of the varactor PMOS, with no path from vdd. Pushing at tt fell to 27.6 MHz/V.

## Band centre after the bank was sized

With the bank unit at 53 fF per plate (41 fF step at tt) and the 190 fF centring capacitors, code 8 ran at 2.366 GHz at tt. The centring capacitors were reduced to 134 fF each, which put code 8 at 2.500 GHz before the varactor was split.

## Pair gm against its capacitance budget

The plan asks for 9.5 mS at 0.7 mA at ss_hot within 220 fF per side. The gm/ID tables give 118 um for that gm at l = 0.13 um, which loads each side with more than 220 fF. The pair is 80 um. The pair testbench at ss_hot gives 8.3 mS at 0.69 mA and 202 fF per side, which is 2.2 times the critical 3.7 mS, and start-up at ss_hot stays within 9.0 ns.

## Tuning slope at vcont 0.6 V

A single gate bias puts the varactor's C-V step next to vcont 0.6 V, where the trim sets 2.5 GHz. The slope between vcont 0.5 and 0.7 V was 567 to 815 MHz/V over the corners, against about 350 MHz/V in the specification. Each side was then split into two halves with their gates on two biases. The spacing was tried three times, each with a vcont sweep at code 8 and tt:

| Attempt | vblow | vbhigh | Slope at tt |
|---|---|---|---|
| 1 | 0.12 V | 0.40 V | 575 MHz/V |
| 2 | 0.05 V | 0.41 V | 485 MHz/V |
| 3 | 0.02 V | 0.48 V | 338 MHz/V |

The third spacing, one replica PMOS VGS, gave 259 to 355 MHz/V at the four corners in a whole signoff run. The frequency span from vcont 0.2 to 1.0 V at tt was +5.5% and -5.3% about the value at 0.6 V.

## Varactor curve at the bottom of the range

With vbhigh at 0.52 V at ss_cold, the high half's gate sits above its well when vcont is near 0.2 V, so that half moves towards accumulation and its capacitance rises again as vcont falls. A sweep at ss_cold and code 8 gave 2.7239, 2.7253 and 2.7225 GHz at vcont 0.10, 0.15 and 0.20 V, so the slope at 0.2 V was only 55 MHz/V and it reversed below 0.15 V. The rppd that sets vbhigh was raised from 40 to 110 kohm, which puts vbhigh at 0.42 V at tt and 0.46 V at ss_cold. The same sweep then gave 2.7422, 2.7426 and 2.7389 GHz, a slope of 74 MHz/V at 0.2 V, and a reversal of 0.4 MHz between 0.10 and 0.15 V, outside the specified range. The closer spacing raised the slope at vcont 0.6 V to 320 to 409 MHz/V. A try with 10% larger varactors in the same run reached 453 MHz/V at ss_cold, above the project's 450 MHz/V row, so the varactors kept their size. On the redrawn core (0.4 um varactor fingers, extracted pair, varactor and bank) the same sweep at ss_cold gave 2.7008, 2.7008 and 2.6982 GHz at vcont 0.10, 0.15 and 0.20 V (`signoff sim signoff/vco.toml osc --corner ss_cold --at vc=0.1,0.15,0.2`), so the curve is flat within the printed resolution below 0.15 V and its slope at 0.2 V is about 52 MHz/V. vcont below 0.2 V is outside the operating conditions, and the datasheet says so, so the flat low end left the pending list once the datasheet was written.

## Band centre after the varactor changes

Each varactor change moved code 8 at tt (2.553 GHz after the split, 2.444 GHz with the larger varactors). The centring capacitors were resized each time, and with 156 fF each code 8 runs at 2.486 GHz at tt, midway between codes 7 and 8.

## Varactor loss on the RF model

With the kit's RF variant (rfmode=1) on the 80 um by 0.5 um halves, written as one instance of 20 fingers, the varactor testbench gave a Q of only 3.7 per side at vcont 0.6 V and tt. The RF model puts its gate resistance offset and its well resistance (which scales with ng/w) on the instance as a whole, so a multi-finger instance carries far more series loss than the same fingers drawn side by side. The extracted layout has one device per finger, and the same half written as 20 single-finger instances gave a Q of 11.4 and 621 fF at vcont 0.6 V instead of 488 fF. The tank devices are therefore written finger by finger (ng=1 with the kit's m), which is exactly what the extraction simulates. A length sweep at ng=1 with the width scaled for the same swing gave these figures at tt (varactor testbench, one half pair per side):

| Finger length | Q at vcont 0.6 V | Swing per side |
|---|---|---|
| 0.5 um | 11.4 | 512 fF |
| 0.45 um | 13.4 | 432 fF |
| 0.4 um | 16.6 | 424 fF |
| 0.35 um | 22.3 | 417 fF |
| 0.3 um | 30.7 | 393 fF |

Each half is now 25 fingers of 4 um by 0.4 um, with a Q of 17.9 and a swing of 485 fF per side at tt. The project row varactor_q holds the worst Q over vcont 0.2, 0.6 and 1.0 V to at least 10. On the extracted varactor the block testbench gives 464.6 fF and a Q of 18.2 at tt.

## RF bank switches slowed every transient tenfold

With rfmode=1 on the 15 bank switches, one osc run at tt took 212 s instead of 22 s, while the RF pair and varactor alone cost 2 s each. The non-quasi-static channel charges of the switches set the local truncation error at ngspice's default charge tolerance (1e-14 C). Every transient deck now sets chgtol=1e-13. The osc run at tt then takes 29 s again, and its frequency moved from 2.38965 to 2.38999 GHz (0.014%) against the run at the default tolerance.

## vcont carried the varactor's common-mode current

The varactors' source, drain and well sit on vcont, which the testbenches drive through 10 kohm with no capacitor. Adding 1 nF from vcont to ground moved the frequency at tt from 2.495 to 2.524 GHz (1.2%), so the second-harmonic current of the varactors was flowing through the vcont node. A 1 pF cap_cmim from vcont to vss now sits inside vco_varactor (32 ohm at 5 GHz), and the band was recentred around it.

## Gate bias noise

The noise of the 100 kohm gate resistors and of the shared bias nodes gave about -109 dBc/Hz at 1 MHz in the plan's estimate. Each gate resistor is now 1.5 Mohm of rhigh (20 segments of 25 um), which puts the corner of each gate near 50 kHz. The gatenoise testbench (.noise of the voltage across each varactor, weighted by the gate sensitivity that the same deck measures from two offset runs) gives -121.9 dBc/Hz for the low gates, -125.6 dBc/Hz for the high gates and -120.4 dBc/Hz for all four at tt on the schematic, with sensitivities of 130 and 74 MHz/V.

## Pair conductance and load

The pair's figure is now read from an AC transfer at 2.5 GHz, as the negative conductance that the pair presents to each side (gm less gds), because device probes do not reach an extracted netlist. It is lower than the gm probe of the first cut (7.6 against 8.3 mS at ss_hot with seven tail units). Three attempts were recorded at ss_hot with the pair testbench:

| Attempt | Tail | Pair, per device | Conductance | Load per side | Netlist |
|---|---|---|---|---|---|
| 1 | 7 units, 1.4 mA | 40 fingers | 7.57 mS | 294 fF | schematic |
| 2 | 8 units, 1.6 mA | 40 fingers | 8.32 mS | 217 fF (228 fF at ss_cold) | extracted |
| 3 | 9 units, 1.8 mA | 48 fingers | 9.53 mS | 355 fF | schematic |

Only the third reaches 9.5 mS, with a load far over the 220 fF of pair_load and a tail current well above the 1.4 mA that the specification plans. The conductance follows the current much more than the width (36 fingers give 8.06 mS against 8.32 mS for 40 fingers at 1.6 mA), while the load follows the width. The pair is therefore 36 fingers per device on an eight-unit (1.6 mA) tail. On the extracted pair this gives 8.06 mS and 197 to 207 fF per side over the four corners, so pair_load is met and pair_gm stays on the pending list at 8.06 mS, 2.2 times the critical conductance. Start-up at ss_hot is met with margin.

The three attempts were rerun on the present design on 2026-12-25 (finished at 17:29 UTC), each on a copy with only its change, and each has a record in doc/records that the row names as out_of_reach: 7.58 mS and 282 fF (attempt 1, schematic), 8.32 mS and 229.6 fF (attempt 2, drawn and extracted at 40 fingers with the drain straps) and 9.52 mS and 340 fF (attempt 3, schematic), all at ss_hot. The first CI run with the row's attempts written as sentences printed "there is no file" for each, because signoff reads out_of_reach as the paths of the records. With the paths of the three records, the clean-clone CI run of 2026-12-25 started at 18:23 UTC (commit cdbc096) printed pair_gm as unmet and recorded as out of reach, naming the three files.

## Schematic pair capacitance against the layout

Written as 40 single fingers with the kit's default junctions and pre_layout=1, the pair loaded each side with 307 fF at tt, while the extracted pair carried 224 fF. The default gives every finger its own drain, while the drawn row shares each drain between two fingers, and signoff simulates extracted devices with pre_layout=0. The schematic now gives each finger the shared junction areas as drawn.

## Extraction gave the bank's pull devices the RF variant

signoff gives the RF variant to every extracted device whose gate shares a net with an RF device in the schematic. In the bank, the DC pull devices share the switch gate (en), so they became RF devices, and the extracted bank testbench gave a Q of -183 for each bit at tt. The project's own merged netlist (scripts/merge_fingers.py) takes the RF variant from the schematic device of the same model and size instead, and every whole-VCO run and the bank's own configuration use it. With it the bits give a Q of 87.7 at tt.

## Bank switch at ss_hot

With 11 switch fingers, each bit added a Q of only 47.8 at ss_hot on the extracted bank (87.7 at tt), against the 50 of bank_unit_q. The switch is now 13 fingers.

## Extracted runs were five times slower

With the pair and varactor extracted by signoff (one device per finger), one osc run at tt took 152 s instead of about 30 s. scripts/merge_fingers.py merges fingers that share gate, bulk, size and diffusion nets into one instance of the kit's device with m set to their count, keeping each net's junction areas and every wiring capacitor. On the same layout the merged netlist gave 2.58668 GHz and 438.33 mVpp in 34 s, against 2.58666 GHz and 438.32 mVpp in 152 s with the fingers separate. The whole-VCO configuration and the bank's own configuration sign off on the merged netlists (the `extracted` key), which signoff checks against the schematic.

## Crossing corners

After the repairs and the layout, `make crossings` ran osc, band, startup, pushing, kvco, trim and tuning once at the seven crossing corners, on the extracted pair, varactor and bank, on 2026-12-25 from 08:57 to 09:08 UTC. Every specification row and the project's kvco_centre row held, so no crossing row was added. The trim and tuning testbenches set their own supply and temperature, so the two ff corners with bcs passives give the same tuning figures.

| Corner | Process, passives, vdd, temperature | f at code 8 | Swing | Band reach | Trim error | Tuning low | Tuning high | Pushing | Kvco | t90 | Ripple |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_wcs | ss, wcs, 1.14 V, -10 C | 2.464 GHz | 466 mVpp | 7.63% | 0.43% | 2.393 GHz | 2.596 GHz | 17.9 MHz/V | 352 MHz/V | 7.04 ns | 0.26% |
| ff_cold_bcs | ff, bcs, 1.26 V, -10 C | 2.521 GHz | 426 mVpp | 4.61% | 0.00% | 2.374 GHz | 2.618 GHz | 10.2 MHz/V | 418 MHz/V | 5.23 ns | 0.09% |
| ff_hot_low_bcs | ff, bcs, 1.14 V, 100 C | 2.492 GHz | 394 mVpp | 5.53% | 0.31% | 2.374 GHz | 2.618 GHz | 10.5 MHz/V | 388 MHz/V | 7.69 ns | 0.14% |
| ff_hot_low_wcs | ff, wcs, 1.14 V, 100 C | 2.375 GHz | 462 mVpp | 3.07% | 0.19% | 2.365 GHz | 2.619 GHz | 9.5 MHz/V | 349 MHz/V | 8.90 ns | 0.40% |
| ss_hot_bcs | ss, bcs, 1.14 V, 100 C | 2.566 GHz | 383 mVpp | 3.01% | 0.10% | 2.387 GHz | 2.585 GHz | 11.5 MHz/V | 347 MHz/V | 7.89 ns | 0.12% |
| tt_bcs | tt, bcs, 1.2 V, 27 C | 2.551 GHz | 406 mVpp | 3.54% | 0.37% | 2.386 GHz | 2.615 GHz | 11.9 MHz/V | 396 MHz/V | 6.37 ns | 0.11% |
| tt_wcs | tt, wcs, 1.2 V, 27 C | 2.428 GHz | 475 mVpp | 5.80% | 0.12% | 2.376 GHz | 2.609 GHz | 11.7 MHz/V | 357 MHz/V | 7.10 ns | 0.31% |

The case of the first cut that missed kvco_centre (ff transistors, bcs passives, -10 C, 1.26 V, 459.5 MHz/V) now gives 418 MHz/V. The tightest margin is tuning_high at ss_hot_bcs (2.585 GHz against 2.575 GHz), the same as at the locked ss_cold corner.

## Model tables from isolated blocks read 1.2% low

The first model testbench drove each block alone (core, varactor, bank) with a pure differential sine about vdd, found the amplitude where the net conductance crossed zero, and summed the capacitances. At tt it balanced at 0.687 V and read 2.4581 GHz against 2.4869 GHz on the transistors (`signoff sim signoff/vco.toml model --corner tt`, 09:43 UTC). Three faults were behind it. Every isolated copy of vco_core kept the 40 fF tank bus, so the bus was counted three times. The varactor and bank copies left the divider inputs with no DC path, so the operating point failed and ngspice fell back to a transient one, which left the varactor gates 80 mV away from their bias (the gates hold that charge for microseconds behind 1.5 Mohm). The third fault was physical. The transistor tank swings 43.7 mV in common mode at twice the frequency, which the clamped drive removed. A whole-tank run with the differential voltage forced and the common mode left free on the coil balanced exactly at the transistor frequency, and its sensed currents showed the pair's capacitance 24 fF per side below the isolated value (207.0 against 231.0 fF at tt) and the varactor's 6 fF above it.

The testbench now balances the whole tank on its coil at four amplitudes and senses the core's current (pair, buffer input and bus) in whole-tank runs at the balance. The varactor and bank tables come from isolated runs driven with the tank's differential fundamental plus its measured common-mode second harmonic, which rises over five periods because a step would leave its charge on the gate coupling capacitors. Each driven run fails if its operating point falls back to a transient one. With these repairs the agreement at the judged point was 0.013 to 0.028% at the four corners (model testbench, 09:55 to 09:59 UTC).

## Model off the judged point

An independent review ran the model against the transistors away from code 8 and vcont 0.6 V and found it up to 0.60% high at vcont 0.2 V (ss_cold, code 0), although within 0.08% between vcont 0.4 and 0.8 V. The same review found the harmonic correction weighted by n/(n^2 - 1) instead of n^2/(n^2 - 1), which made it three times too small (-78.6 against -247.1 ppm at tt), and a unit test that certified the wrong value. Two effects were behind the error at the low end. The tank amplitude is 9 to 12% larger at vcont 0.2 V, where the varactor loses less, and the varactor's capacitance rises with amplitude there (80 fF/V at tt). The core term also depends on vcont: sensed in whole-tank runs at tt it is 218.1 fF at vcont 0.2 V against 206.8 fF at 0.6 V, while another code or a frequency 5% higher moved it by less than 0.5 fF. The tank's common-mode swing, which the varactor loads, is what changes.

The core term is now a table against vcont, sensed in a whole-tank run at each vcont point of the grid at the balanced amplitude, and each varactor point is driven with the common-mode waveform of the tank run at its own vcont. The core and the varactor are also run 10% above the balanced amplitude, and the model corrects both by their slopes at the amplitude that it works out from the tail current and the loaded tank. The correction weighs each harmonic by n^2/(n^2 - 1). The driven runs settle for 10 periods and measure over 10, which moved the tables by less than 1 fF and cut the testbench from 15.6 to 10.8 minutes of CPU at tt. Against the transistor points of the review at tt (codes 0, 4, 8, 12 and 15, vcont 0.2 to 1.0 V) the model now lies within -0.06 and +0.14% (model testbench of 10:53 UTC, with the transistor runs of the review).

## Phase-noise estimate

The noise testbench (`signoff sim signoff/vco.toml noise --corner tt`, extracted pair, varactor and bank, run at 11:10 UTC) gives -114.46 dBc/Hz at 1 MHz as the power sum of three terms. The figure is an estimate from .noise and the tank, because ngspice has no periodic noise analysis.

| Term | How | At 1 MHz |
|---|---|---|
| tank and pair | Leeson, F from .noise at the tank, QL and amplitude from the settled run | -117.53 dBc/Hz |
| varactor gate biases | .noise across each varactor times its measured gate sensitivity (128 and 71 MHz/V) | -120.38 dBc/Hz |
| tail current | 96.9 pA per root hertz from .noise times 13.8 MHz/mA | -120.47 dBc/Hz |
| vcont, 12.9 nV per root hertz (10 kohm), not in the sum | 321 MHz/V at 1 MHz | -110.69 dBc/Hz |

The Leeson term checks by hand. The settled run gives 2.4869 GHz and 0.6076 V differential peak, and an AC run of the tank without the pair and the tail gives 516.5 ohm of differential loss across 4.011 nH, so QL = 516.5 / (2 pi 2.4869 GHz 4.011 nH) = 8.24. The signal power is 0.6076^2 / (2 516.5 ohm) = 357 uW. At the tank the pair makes 67.1% of the noise power and the tail none, and the tank's own devices make 1.10 times the thermal noise of 516.5 ohm (the varactor's induced gate noise above all), so F = (1 + 67.1 / 32.9) 1.10 = 3.35. Then 10 log10(2 3.35 kT / 357 uW (2.4869 GHz / (2 8.24 1 MHz))^2) = -117.53 dBc/Hz, as printed. .noise at the balanced operating point counts the pair at its small-signal gm for the whole cycle, so this term is about 2 dB pessimistic, and it sees no tail noise near twice the oscillation frequency, so it cannot show the tail filter.

The tail term comes mostly from the 3.8 kohm rppd of the mirror gate filter (64% of the tail noise power), whose thermal noise reaches the mirror gates unfiltered at 1 MHz, far below the filter's 35 MHz corner. The reference diode gives most of the rest. A lower filter resistance with a proportionally larger capacitor would lower this term. The stretch row holds by 4.5 dB without it, so the tail was left as it is.

At 1 MHz the varactor gates follow vcont through their coupling capacitors by 0.199 (low halves) and 0.079 (high halves), so Kvco there is 321 MHz/V against 380 MHz/V at DC. The vcont line uses the value at 1 MHz. It shows that the loop filter must keep its noise at 1 MHz below that of 10 kohm, which alone gives -110.7 dBc/Hz against the -110 dBc/Hz of the stretch row.

## A bank unit left out of bit 2

The third planted fault leaves one unit of bit 2 out of both the schematic and the layout, a slip in typing the repeated unit list that LVS cannot see. It moves the bank table that the model takes at codes 4 to 7 and 12 to 15 by one unit (about 37 fF per side). The bank's own configuration now holds the bank's linearity with the row bank_dnl (at most 0.5 steps from the line through codes 0 and 15, measured at codes 1, 2, 4, 7 and 8), which the fault misses with 0.796 steps at code 4 at every corner against 0.02 without it. The row does not by itself prove a monotonic code at the steps from 3 to 4 and from 11 to 12, since bits 1 and 2 could err in the same direction by 0.5 steps each. The measured errors are below 0.03 steps.

## A planted fault's layout was not redrawn

In the clean-clone CI run of 2026-12-25 started at 12:17 UTC, the build of the bank_unit_missing fault failed, so signoff counted no catch and `.ci/run` ended with an error. Its build log shows the kit's PCell library failing to load (a FileNotFoundError on a file `rfpmosHV_code_pre.py` in /tmp), then KLayout exiting 0 without writing the GDS, so the extraction compared the old bank layout with the patched schematic and LVS failed. There were two causes. The kit's library writes each preprocessed PCell module under a fixed name in the temporary folder and deletes it once loaded, and signoff builds the two bank faults at the same time, so one KLayout run can delete the other's file. Then the layout driver stopped with SystemExit when the library had no PCell, and KLayout exits 0 on SystemExit. Four KLayout draws at once, run 8 times from separate copies with the shared /tmp, reproduced the library failure once in 32 runs. The fix gives each KLayout run in the Makefile its own temporary folder under build/tmp, checks that the kit's library has loaded before drawing, and stops the driver on an exception that KLayout turns into a non-zero exit. Ten rounds of four draws at once with separate temporary folders all loaded the library (this does not prove the race gone, but the fixed file names no longer meet). tests/test_draw.py checks that a missing library and an unknown block fail without a GDS. The redrawn blocks match the earlier ones in strmcmp.

## Fingers written with m share one mismatch draw

The pair (36 fingers per side), each varactor half (25 fingers) and the bank unit's switch (13 fingers) are written as one instance of the kit's device with m set to the finger count, and the merged extracted netlists that the whole-VCO rows use are written the same way by `scripts/merge_fingers.py`, which keeps the extracted runs about five times faster. The kit's mismatch library draws its width and length offsets (4 nm and 2 nm) once per instance, whatever m is, so all fingers of such an instance share one draw. The specification's rule, no m on a subcircuit of the project's own, holds, and the mirrors and the bank units that must match are repeated instances. But trim_accuracy_mismatch (0.43% at worst in the CI runs of 2026-12-25) is taken with one draw per finger group. With each finger a repeated instance, the offsets of a group would average over its fingers, so the figure is expected to be pessimistic. No run with repeated fingers has been made, so this expectation is not checked.

## Bank folded onto a central trunk

The first bank was one row of 337.9 by 35.2 um with its two TopMetal2 tracks fed at the centre and the centring capacitors at the far ends. Counting the track and strap resistance, which the capacitance-only extraction does not show, each bit's Q at ss_hot fell from 56.4 to about 49.5, under the 50 of bank_unit_q, and the row was longer than either side of the planned macro. The bank is now two rows mirrored about a horizontal TopMetal2 trunk, 189.8 by 70.1 um (13312.6 um2). The unit pitch is 16.7 um.

| Row | Positions, left to right |
|---|---|
| top | dummy, 3, 2, 3, 1, XCF1, 0, 3, 2, 3, dummy |
| bottom | dummy, 3, 2, 3, dummy, XCF2, 1, 3, 2, 3, dummy |

Bits 3 and 2 take the same places in both rows. Bit 1 and the single bit 0 are placed point-symmetrically about the port, so the bottom row carries a dummy opposite bit 0. The caps face the trunk with their top plates, and every unit keeps its two halves as mirror images. The trim buffers sit between the rows at their ends, and trim3 to trim0, vdd and vss are on Metal2 at the bottom edge.

The trunk carries tankp on a 15.62 um track above the row axis and tankn on one below it, 5 um apart for the wide-line rule. The tankp and tankn labels are on two TopMetal2 pads at the trunk centre, 4.8 um wide and 2.2 um apart like the macro's tank bus, and no other TopMetal2 lies on the axis, so the bus can land from above or below and continue through. Because the bus crosses the trunk, tankp reaches the right half and tankn the left half over a TopMetal1 bridge under the other pad, with 21 TopVia2 at the pad end. Each unit cap is strapped on TopMetal1 (5.86 um wide where it leaves the cap) to its own track. The straps of the two rows meet in one column at each place, which lands on the track with 3 by 8 TopVia2 (3 by 7 where only one row has a unit). A strap that crosses the other track stops 1.2 um short of its far edge to keep clear of a dummy's plate tie in the other row. The centring capacitors (8 by 7.2 um, 87.6 fF each) sit in the middle slot of each row directly over the pads and reach them with their own vias, so their current shares no resistance with the units.

`tank_paths()` in layout/vco_bank.py declares both networks. Solved by hand with the sheet and via figures of the SG13G2 process specification (sections 2.14 and 2.15), each unit's resistance to its port is as follows. The high corner uses the maximum sheet and via figures, and at 100 C the sheets get their temperature coefficients. No coefficient is given for the vias, so they keep the maximum figure.

| Bit | Worst side, typical | Worst side, high, 100 C | Worst unit, both sides, high, 100 C |
|---|---|---|---|
| 0 | 0.167 ohm | 0.274 ohm | 0.453 ohm |
| 1 | 0.162 ohm | 0.268 ohm | 0.449 ohm |
| 2 | 0.302 ohm | 0.531 ohm | 0.751 ohm |
| 3 | 0.313 ohm | 0.551 ohm | 0.791 ohm |

The worst units are the outer bit 3 units on the side reached over a bridge. A bit's Q at ss_hot with the paths counted was estimated by driving the network with the 2.5 GHz current of every unit (29.1 fF on, 8.3 fF off, differential) and of the centring capacitors, and taking 1/Q = 1/Q0 + (G_on - G_0)/(B_on - B_0), where G is the power lost in both networks for 1 V across the tank and B the susceptance that the bit adds. This counts the currents of the units that stay off, which share the trunk and the bridges, and not only the bit's own. With the extracted Q0 of each bit at ss_hot it gives 54.0 (bit 0), 53.8 (bit 1), 52.0 (bit 2) and 51.5 (bit 3), against 53.2, 53.0, 50.4 and 49.6 with 9.74 um tracks (3 by 5 TopVia2), which is why the tracks are wider.

The folded bank holds more wiring capacitance than the row (238.9 fF per side at code 0 and tt, against 151 fF), mostly the straps and bridges under the other track and the two pads side by side. The centring capacitors were therefore reduced from 8.5 by 8.5 um to 8 by 7.2 um, which puts the extracted bank back at 815.0 fF per side at code 0 and tt (815.8 fF before the fold), so the band centre of the whole VCO should not move. The whole-VCO rows have not been rerun on the folded bank.

| Figure | Schematic, tt | Extracted, tt | Extracted, ss_hot |
|---|---|---|---|
| code 0 per side | 576.1 fF | 815.0 fF | 859.7 fF |
| step | 38.29 fF | 37.10 fF | 41.67 fF |
| Q of bit 0 (q_bit1) | 123.0 | 106.5 | 55.9 |
| Q of bit 1 (q_bit2) | 123.0 | 105.6 | 55.6 |
| Q of bit 2 (q_bit4) | 123.0 | 104.9 | 55.5 |
| Q of bit 3 (q_bit8) | 123.0 | 105.3 | 55.6 |
| worst step error | 0.000 LSB | 0.063 LSB | 0.059 LSB |

`signoff run signoff/vco_bank.toml` ends SIGNOFF PASS on the folded bank: bank_unit_q_block is 55.5 at ss_hot, bank_dnl 0.068 LSB at ss_cold, the undersized switch is caught at 22.6 and the missing bit 2 unit at 0.839 LSB.

## Pair drain straps against pair_load

The pair's drains first reached TopMetal2 through one kit via stack per side, 12.3 ohm (26 ohm with the kit's highest sheet and via resistances). A stack of every metal over the whole row brings the worst finger to about 0.7 ohm at the high-resistance corner, but loads each side with 226 to 235 fF against the 220 fF of pair_load. Most of that load is upper metal of one side facing the other side's across the row, which counts twice per side (at 2.4 um, about 0.17 fF per um of row for Metal3 to TopMetal2 together), and the fringe of every upper metal edge to the substrate, which the Metal2 strap below shields only where it reaches beyond the edge.

Each side's strap is Metal1 and Metal2, 2.4 um wide over the row and 0.3 um inside its ends, with Via1 blocks of 2 by 6 cuts over every unit. Beyond the tower, where the farthest drains are, the strap is 0.5 um wider on both layers. The drain necks are 0.5 um long instead of 0.22 um, which saved 2.2 fF per side. One tower of Metal2 to TopMetal2 per side, 7.79 um long over units 10 to 17 and 8 um tall away from the row, lifts the strap to TopMetal2, where the port is labelled. The tankp tower ends at the row centre and the tankn tower starts there, so the two towers never face each other. The block is 50.16 by 29.08 um.

| Figure | Value |
|---|---|
| load per side, ss_cold (pair) | 218.83 fF |
| load per side, tt (pair_block, extracted) | 217.53 fF |
| worst finger to its port, typical | 0.653 ohm |
| worst finger to its port, high-resistance corner | 0.985 ohm |
| worst finger at 100 C | 1.117 ohm |
| busiest via | 0.063 mA per TopVia2 cut |

The sheet and via resistances are those of the SG13G2 process specification, sections 2.13 and 2.14, and the current limits those of section 2.15. The worst finger is the outermost drain on the far side from its tower, 18 um of strap away.

Three changes brought the worst finger under 1 ohm without new load. Moving the strap ends from 0.1 um to 0.3 um inside the row saved 0.37 fF per side, mostly to vss through the shorted dummies beside them. The TopVia2 count is set by the tower's size in steps of 1.96 um, so you get 16 cuts from 8 um of height and 7.78 um of length, and the 0.37 um trimmed from the tower's outer end saved 0.2 fF at a cost of 0.016 ohm. Two columns of Via1 need no wider row space, so a sixth row fits each block. The load saved paid for the wider strap beyond the tower.

Note that a strap of Metal2 and Metal3 with Metal1 only in the necks does not work. Each drain's own current must then pass its Via1 block, and at 20 ohm per cut at the high corner, 10 cuts add 2 ohm. The Metal3 over the whole row also added more load than the Metal1 it replaced, mostly to vss and to the other side.

These layouts were tried, each measured with the pair testbench at ss_cold:

| Layout | Load at ss_cold | Worst finger, high |
|---|---|---|
| first round, one 6 um tower per side at the row centre, 0.22 um necks | 218.66 fF | 1.70 ohm |
| the same with 0.5 um necks | 216.50 fF | 1.77 ohm |
| two towers per side on alternate quarters, 5 um tall, TopMetal2 bus between them | 223.98 fF | 1.05 ohm |
| the same with everything over the strap (2.4 um tall) | 222.68 fF | 1.29 ohm |
| upper metals inset 0.5 um inside the Metal2 | 221.52 fF | 1.33 ohm |
| one tower per side beside the centre, units 10 to 17, 4 um tall | 216.78 fF | 1.47 ohm |
| units 4 to 17, 4 um tall | 219.73 fF | 1.17 ohm |
| units 9 to 18, 6 um tall | 219.08 fF | 1.09 ohm |
| units 10 to 17, 7 um tall | 218.44 fF | 1.16 ohm |
| units 10 to 17, 8 um tall | 218.99 fF | 1.06 ohm |
| units 10 to 17, 9 um tall | 219.56 fF | 1.03 ohm |
| 7 um tower, Metal2 and Metal3 strap, Metal1 landings with 2 by 5 Via1 | 219.70 fF | 3.24 ohm |
| the same with 3 by 5 Via1 under each drain | 220.10 fF | 2.43 ohm |
| the same with an 8 um tower | 220.65 fF | 2.34 ohm |
| the same with a 9 um tower | 221.20 fF | 2.32 ohm |
| Metal1 and Metal2 strap, 7 um tower, 2 by 6 Via1 | 218.44 fF | 1.14 ohm |
| the same with the strap 0.6 um wider beyond the tower | 218.94 fF | 1.06 ohm |
| the same with an 8 um tower | 219.49 fF | 0.96 ohm |
| the same with the widening on Metal2 only | 219.28 fF | 1.000 ohm |
| the same on both layers, with a 0.8 um wide Metal1 flare on each neck | 219.73 fF | 0.92 ohm |
| no flare, strap 0.5 um narrower between the row end and the tower | 219.35 fF | 1.01 ohm |
| full strap, tower trimmed to 7.78 um | 219.29 fF | 0.97 ohm |
| the same with the widening at 0.4 um | 219.12 fF | 0.996 ohm |
| the same with the strap ends 0.3 um inside the row | 218.75 fF | 0.997 ohm |
| the same with the widening at 0.5 um (drawn) | 218.83 fF | 0.985 ohm |
| the same with the widening at 0.6 um | 218.91 fF | 0.97 ohm |

Each unit of tower length costs about 0.5 fF per side and each um of height about 0.5 fF, mostly as fringe to the substrate. Moving the substrate-tie ring 2 um further out saved only 0.05 to 0.24 fF.

## Tuning reach above the trim at 100 C

The tuning rows are judged with the code that the trim found at 27 C, and the trim may land up to half a step from 2.5 GHz, so the span must reach 3.7% above and below the trimmed frequency itself. On the drawn core the tuning testbench gave only 3.39% above the trim at ss_cold and 3.44% at ss_hot, against 4.53% and 4.64% below it (`signoff sim signoff/vco.toml tuning`, at 15:18 and 15:33 UTC). The frequency falls by about 64 ppm/K, and the trim is taken at 27 C while the tuning points reach 100 C. The reach above the trim is taken at vcont 0.2 V and 100 C, so it loses about 0.45%, while the reach below loses only about 0.3% at -10 C. The span was long enough (8.3% at ss_cold) but the reach above the trim was the short side.

Lowering vbhigh only widened the span below the trim, because the high half sits in depletion between vcont 0.2 and 0.6 V at ss_cold, and shorter low-half fingers gave no better ratio of span to slope. The varactor's halves were therefore split unequally. A small-signal sweep of the varactor with its bias generator (codes of 25 to 33 fingers in the low half and 17 to 25 in the high half, at five corners) showed the reach above the trim following the low half and the slope at vcont 0.6 V following the low half at ss_cold and the high half at ff and -10 C. With 30 fingers in the low half and 20 in the high half the tuning testbench gives these figures (ss_cold and ss_hot with the first folded bank and the first pair straps emulated in the merged netlist, tt and ff_hot on the drawn blocks):

| Corner | Code | Trimmed | Reach above | Reach below |
|---|---|---|---|---|
| tt | 6 | 2.5113 GHz | 4.96% | 4.43% |
| ss_cold | 11 | 2.5051 GHz | 4.12% | 4.14% |
| ss_hot | 6 | 2.4924 GHz | 4.18% | 4.23% |
| ff_hot | 3 | 2.4987 GHz | 5.85% | 4.43% |

The slope between vcont 0.5 and 0.7 V rose from 394 to 431 MHz/V at ss_cold (kvco testbench), within the 250 to 450 MHz/V of kvco_centre, and it is 376 MHz/V at tt and 316 MHz/V at ff_hot. The project rows tuning_reach_up and tuning_reach_down hold the reach at 3.7% at every corner.

## Tank paths from the GDS

The extraction is capacitance only, so `make paths` (scripts/tank_paths.py, part of `make test`) measures the tank wiring of the three drawn blocks on their GDS. Each block declares its tank conductors as a network of straight strips and via arrays, and the script measures every strip's width along it and counts every via, with the sheet and via resistances of the SG13G2 process specification (sections 2.13 and 2.14, typical and maximum, and the maximum with the sheets' temperature coefficients at 100 C). The inductance is the partial self-inductance of each strip along the lowest-resistance route, L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] nH with l in mm (Grover). These figures come from `make paths` on the drawn blocks with the pair straps and the folded bank (2026-12-25 16:32 UTC), and the script writes the full table, leg by leg, to build/paths/table.md.

| Path, per side | Typical | High | High at 100 C | L | Budget | Status |
|---|---|---|---|---|---|---|
| pair, worst drain finger (outermost, far from its tower) to the port | 0.653 ohm | 0.985 ohm | 1.117 ohm | 4.2 pH | below 1 ohm, high | met |
| pair, busiest via and strip at 1.0 mA per device | 0.063 mA per TopVia2 | | | | 10 mA | met |
| pair, busiest strip (drain neck) | 0.111 mA/um | | | | 1 mA/um | met |
| varactor, each coupling capacitor to the port | 0.028 ohm | 0.044 ohm | 0.051 ohm | 8.2 pH | below 0.1 ohm | met |
| bank, worst unit (outer bit 3 unit, over a bridge) | 0.313 ohm | 0.498 ohm | 0.551 ohm | 37.8 pH | see the bits | met |
| bank, centring capacitors | 0.406 ohm | 0.763 ohm | 0.782 ohm | 10.9 pH | reported only | |

A bank bit counts its path as 1/Q = 1/Q_bit + 2 pi f R C_plate^2 / C_step, where R is the resistance per unit at 100 C with every unit of the bit driven together (so a shared trunk counts once for each unit), C_plate the unit MIM at its maximum capacitance (58.6 fF) and C_step the bit's step per unit at ss_hot. Q_bit and C_step come from the bank testbench at ss_hot, which `make paths` runs first.

| Bit | Q alone, ss_hot | R per unit, tankp | Q with path, tankp | R per unit, tankn | Q with path, tankn |
|---|---|---|---|---|---|
| 1 unit | 55.92 | 0.179 ohm | 55.21 | 0.274 ohm | 54.83 |
| 2 units | 55.67 | 0.236 ohm | 54.75 | 0.236 ohm | 54.75 |
| 4 units | 55.53 | 0.656 ohm | 53.00 | 0.669 ohm | 52.95 |
| 8 units | 55.59 | 0.984 ohm | 51.89 | 1.011 ohm | 51.80 |

The varactor's worst Q is 12.65 at ff_hot and vcont 0.6 V with 725 fF per side (varactor testbench, extracted). Its coupling path adds 2 pi f C R = 5.8e-4 to 1/Q at 0.051 ohm, so the Q with the path counted is 12.56.

The inductance is in no netlist either. An inductance L in series with a capacitance C raises it by about (2 pi f)^2 L C^2, and the frequency falls by half of that change over the 2.08 pF of the tank per side. The pair's 4.2 pH with 219 fF adds 0.05 fF and the varactor's 8.2 pH on each 0.36 pF branch 0.26 fF, so both are negligible. If the whole bank sat behind the route inductance of its outer units (37.8 pH), it would add 2.8 fF at code 0 (815 fF per side) and 17 fF at code 15 (1.37 pF), which bounds the shift at 0.07% and 0.42% down. The units near the port see a third of that, and the shift is fixed for each code, so the trim takes it up. The tank bus between the blocks is not drawn yet, and its R and L are not in the testbench fixture.

## Crossing corners after the tank-path repairs

`make crossings` ran osc, band, startup, pushing, kvco, trim and tuning again at the seven crossing corners on 2026-12-25 from 16:32 to 16:49 UTC, on the drawn pair with its towers, the split varactor with its ring and the folded bank. Every specification row, kvco_centre and both reach rows held, so no crossing row was added.

| Corner | f at code 8 | Swing | Band reach | Trim error | Tuning low | Tuning high | Reach above | Reach below | Pushing | Kvco | t90 | Ripple |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_wcs | 2.471 GHz | 466 mVpp | 7.60% | 0.16% | 2.385 GHz | 2.594 GHz | 4.16% | 4.23% | 20.8 MHz/V | 399 MHz/V | 7.05 ns | 0.26% |
| ff_cold_bcs | 2.515 GHz | 426 mVpp | 4.81% | 0.24% | 2.403 GHz | 2.650 GHz | 5.65% | 4.20% | 10.5 MHz/V | 407 MHz/V | 5.98 ns | 0.06% |
| ff_hot_low_bcs | 2.490 GHz | 395 mVpp | 5.61% | 0.39% | 2.403 GHz | 2.650 GHz | 5.65% | 4.20% | 10.0 MHz/V | 350 MHz/V | 8.47 ns | 0.13% |
| ff_hot_low_wcs | 2.384 GHz | 463 mVpp | 3.41% | 0.12% | 2.387 GHz | 2.644 GHz | 5.85% | 4.43% | 9.6 MHz/V | 324 MHz/V | 8.82 ns | 0.38% |
| ss_hot_bcs | 2.560 GHz | 382 mVpp | 3.22% | 0.14% | 2.392 GHz | 2.596 GHz | 4.07% | 4.11% | 12.3 MHz/V | 354 MHz/V | 7.51 ns | 0.13% |
| tt_bcs | 2.545 GHz | 406 mVpp | 3.76% | 0.09% | 2.394 GHz | 2.624 GHz | 4.86% | 4.31% | 12.6 MHz/V | 401 MHz/V | 6.34 ns | 0.10% |
| tt_wcs | 2.434 GHz | 475 mVpp | 5.99% | 0.36% | 2.396 GHz | 2.635 GHz | 5.04% | 4.51% | 13.0 MHz/V | 372 MHz/V | 7.05 ns | 0.28% |

The trim and tuning testbenches set their own supply and temperature, so the two ff corners with bcs passives give the same tuning figures. The tightest reach is 4.07% above the trim at ss_hot_bcs, and the highest slope is 407 MHz/V at ff_cold_bcs.

## make datasheet without a compiled model

On a build with the layout and the merged extractions but no `make model`, `make datasheet` started its runs and the four model runs failed at once with "lcvco.osdi is missing" (2026-12-25, 17:36 UTC). The datasheet and crossings targets did not build what their benches load. Both now depend on the merged extractions and the compiled model, as `make sim` depends on the extractions. `make -n datasheet` on a fresh clone (2026-12-25, 18:20 UTC) lists the three drawings, extractions and merges and the model's compilation before the script; the datasheet runs of 17:58 UTC were made after `make merged model` on the working tree.

## Datasheet start-up at a corner that is no longer the slowest

The datasheet's start-up run and plot were fixed at ss_hot, which the first cut's runs had shown to be the slowest corner. With the repaired blocks the slowest start-up of the CI run of 2026-12-25 at 18:23 UTC is at ff_hot (9.26 ns against 8.68 ns at ss_hot), so the records called ss_hot the slowest corner wrongly. The start-up run is now at ff_hot, and the records' text takes the slowest corner from the rows run that they read and says so when the two differ (tested in tests/test_datasheet.py). The rerun at ff_hot (run U1, 2026-12-25 18:47 UTC) gave 9.259 ns, the CI run's figure.

## Tank paths that no declaration reached

The tank-path script of the first repairs measured only the legs that each block declared. The bank's bottom-plate via stacks (7 single cuts a level per plate, 5.1 ohm) and the varactor's gate path (about 9.6 ohm) were declared nowhere, so a copy of the bank's GDS with 6 of its 7 cuts removed gave the same table. The script now extracts the drawn block's nets with KLayout's LayoutToNetlist on the metal stack (with the MIM's top plate reached through Vmim), takes the tank nets by their labels and the far plate of every MIM whose other plate is on a tank net (the bank's bottom plates, the varactor's gate nodes), and fails where a cut of such a net lies in no declared via window, where a metal piece of such a net joins device contacts, MIM plates or declared legs that sit apart without a declared strip on it, or where a declared window counts cuts that its two metals do not enclose. DC-only links (the bank's pull devices, the varactor's bias resistor heads) are declared as stubs. On the blocks as they stood, the check found 122 faults in the bank and 20 in the varactor, and none in the pair, whose declaration the earlier review had already mutated. Its tests use small GDS files with known answers: a plate whose via stack is not declared, the same plate with a Metal5 run left out, a window over cuts without their upper metal, a stub, and the count of a window after cuts are removed.

Each leg is now loaded with the RMS tank current of the sources behind it, 2 pi f C V with the frequency and the tank swing of an osc run at ff_hot (the tank_mvpp figure of the osc testbench) and each source's declared capacitance, added in quadrature to the declared DC current of the pair, and a leg without current prints no density.

## Wiring resistance in the simulated netlists

Each declared branch now names the netlist element it belongs to, and `make merged` puts its power-equivalent series resistance into the merged netlist as a resistor RWIRE at that element's terminal: a pair device's drains, a capacitor's top or bottom plate, a varactor's gate, or its drain, source and well together for the vcont return. The value is taken at the typical sheet and via resistances with every source of the network drawing its share of the tank current, so a trunk shared by n sources counts n times in each source's value, and a group that the merged netlist holds as one element (36 fingers, 7 switch rows) gets the sum over its sources divided by n squared. The sheets' temperature coefficients go in as a linear tc1 that is exact at 27 and 100 C, and the vias keep their value, since the process specification gives them none. The high-resistance corner stays a gate of `make paths`: the pair's fingers and the varactor's coupling capacitors against their budgets, and each bank bit's on-state and off-state Q with the difference between the high and typical values added to the Q that the bank_q testbench measures with the netlist's resistors.

The blocks' testbenches with and without the resistors (the merged netlist before the resistors are placed, build/merged/CELL.fingers.spice, through a copy of the configuration) were run on 2026-12-25 between 21:20 and 21:30 UTC:

| Testbench | Figure | tt, without | tt, with | ss_hot, without | ss_hot, with |
|---|---|---|---|---|---|
| pair_block (vco_pair) | load per side | 217.53 fF | 217.67 fF | 209.09 fF | 209.22 fF |
| pair_block (vco_pair) | negative conductance | 8.715 mS | 8.713 mS | 8.116 mS | 8.114 mS |
| pair (vco) | load per side | 217.92 fF | 218.05 fF | 208.94 fF | 209.06 fF |
| pair (vco) | pair_gm | 8.870 mS | 8.869 mS | 8.060 mS | 8.058 mS |
| varactor_block (vco_varactor) | worst Q | 18.09 | 17.55 | 15.81 | 15.37 |
| varactor_block (vco_varactor) | swing per side | 462.17 fF | 462.00 fF | 444.15 fF | 443.95 fF |
| varactor (vco) | worst Q | 18.44 | 17.88 | 16.22 | 15.76 |
| varactor (vco) | swing per side | 461.69 fF | 461.52 fF | 434.94 fF | 434.73 fF |
| bank_q (vco_bank) | worst on-state Q of a bit | 92.45 | 83.97 | 64.37 | 59.38 |
| bank_q (vco_bank) | worst off-state Q of a bit | 326.5 | 297.4 | 575.2 | 470.1 |

The bank runs were made at 23:03 UTC on the final bank.

The pair's drains carry 0.254 ohm per side in the netlist (the towers and straps counted once, the fingers' own legs divided among them), which moves its figures by less than 0.1%.

## Varactor gate path and vcont return

With the review's 9.6 ohm gate path in series (typical values), the varactor's worst Q fell to 9.75 to 8.42 on its block testbench and 7.45 at ff_hot on the whole-VCO varactor testbench, against the row's 10. Each half now sits under its own coupling capacitor, and its gate bar is a stack of Metal1 to Metal5 plates over the whole bar with 432 cuts a level for a low half (288 for a high half), four contacts per finger and the Metal5 running straight into the capacitor's bottom plate: 0.098 ohm for a low half and 0.143 ohm for a high half in the netlist. The gate node gained 8.3 fF (low) and 5.6 fF (high), mostly to vss, and the two sides match to 0.01 fF.

The redraw showed a second path. The varactors' differential current returns from one side to the other through vcont, because source, drain and well of every half sit on it, and the 2 um Metal2 bus that carried vcont put 2.05 ohm in series with a low half and 1.31 ohm with a high half. With both paths in series the worst Q at ff_hot was 10.40, or 9.99 at 20 ohm a cut. Each half's vcont sheet now rises through via bands to a TopMetal1 strap across both sides that also joins the decoupling capacitor's top plate. It is declared as one network per side from every source and drain strip to the strap's middle on the block's axis, and it puts 0.213 ohm (low half) and 0.230 ohm (high half) on the drain, source and well of each half together. The vcont pin's capacitance against frequency was measured after the strap (vcont_pin testbench, @T7RUN@).

## Bank judged per state

The bank rows took delta B over delta G between a bit on and off, which is not a Q and falls when the off state loses less. The bank_q testbench now senses each unit's own current at the tank end of its wiring (a 0 V source in series with every unit capacitor's tank-side connection, found by connectivity, since the extraction names the unit nets by their coordinates) and gives each bit's on-state Q at its own code and its off-state Q at code 0. The rows bank_unit_q and bank_unit_q_block hold both at 50, and delta B over delta G is printed for information. Two faults were met while it was written: the extraction's wiring capacitance between neighbouring units' plates was taken for a tank connection and joined two units (only elements with a terminal on a tank net are sensed now), and in its own test header ngspice's voltage-controlled switch stayed off in the AC analysis, so the test's ideal switch is a conductance written as a B source.

## Bank plates on single via stacks

Each bank plate reached its switch through 7 single cuts of Via4 to Via1, 5.1 ohm per plate and twice in series with every unit. Each plate now reaches its switch rows through via arrays beside the plate's edge, with Metal2 to Metal4 bars along the switch that every row of the plate shares and the Metal5 carried from the plate over the bars: 0.595 ohm per plate at typical values and 1.25 ohm at the high corner at 100 C (48 Via4, 96 Via2 and Via3 and 77 Via1 cuts). Running the bars over the switch first added 5.4 fF to every plate and cut the step from 37.09 to 34.28 fF at tt (bank testbench, extracted, 20:46 UTC), so the bars stop 0.9 um short of the unit's centre line, which costs 0.12 ohm and leaves 2.9 fF. On the way the new bars of the end dummies shorted the trim lines that cross them and left one side of a dummy switch floating (LVS), and three cuts sat on bar edges (DRC); the dummies keep single stacks, each side's link runs to its own first row, and the arrays are inset at their ends.

Bit 0's point image was a vss-tied dummy, so tankp and tankn differed by 3.48 fF. The image slot now holds a unit drawn and wired as bit 0's with its enable tied low (XIMAGE), and the two tank nets of the extracted bank differ by 0.085 fF.

## Bank pull-ups on the RF model

The PMOS pull-ups that hold an off unit's plates at vdd were simulated quasi-static. Lengthened to 4 um they gave an off-state Q of 119 at tt on the schematic, but on the PDK's RF model (rfmode=1) their channel is a lossy RC line at 2.5 GHz and the off-state Q was 21 at tt (17 at l = 2 um), because the plate swings with about 0.75 of the tank voltage in the off state and a longer channel does not change the line's input impedance. Three fixes were tried on the schematic bank with every device on the plates on the RF model (bank_q testbench with `--schematic`, 2026-12-25 21:40 to 22:40 UTC):

| Try | Bias of the plates | Off-state Q, tt / ss_cold / ss_hot / ff_hot | Result |
|---|---|---|---|
| 1 | rhigh from the inverted enable, no pull devices | 109 / 97 / 116 / 112 with the PDK's model, which lumps the resistor's capacitance at its ends; about 28 with the body split into 20 segments | not used, because a long rhigh is the same lossy line |
| 2 | PMOS pull-up held in weak inversion by a diode bias | 218.5 / 455.5 / 372.5 / 140.6 | used |
| 3 | NMOS with its gate on vdd and its source on the inverted enable | 1026 / 935 / 856 / 987 | not used, because the off plate floats and the VCO transient stalled ("timestep too small") |

Each plate now has a pull-down NMOS (0.15 by 0.5 um, gate on en) and a pull-up PMOS (0.15 by 0.5 um) whose gate is held by a diode PMOS ten times its size with an always-on sink, one generator per row under its first dummy, so the pull-up sources only 4 to 44 nA over the corners. At 100 C an off plate sits at 1.139 V at ss_hot and 1.249 V at ff_hot, against a leakage of 0.2 and 17.5 nA (unit deck). With the sink switched by en, the bias node of an on unit floated and the transient stalled at ss_cold, so the sink is always on (about 170 nA a row at tt). On the extracted bank the lowest off-state Q of a bit is 297.4, 592.4, 470.1 and 193.3 at tt, ss_cold, ss_hot and ff_hot, and the lowest on-state Q 83.97, 86.87, 59.38 and 70.31 (bank_q, 22:45 to 23:02 UTC). Note that a bit that turns off takes about 25 us to lift its plates to vdd through the weak pull-up (80 fF times 1.14 V over 3.7 nA at ss_cold), which a code change during a trim search must allow for; no transient with a code change was simulated.

On the RF model the 64 pull devices doubled the time of every whole-VCO transient: an osc run at tt took 167 s against 92 s with them quasi-static (both timed on 2026-12-25 at about 23:45 UTC with seven other runs on the machine), and a crossing run of the tuning testbench passed signoff's 30-minute limit for a command at all seven corners. A tighter charge tolerance (chgtol 1e-12 instead of 1e-13) did not help (160 s). The pull devices are therefore written quasi-static in the schematic and so in the merged netlists, and the bank_q testbench puts every MOS on a plate net on the RF model in its own copy of the netlist, so the Q rows are judged on the RF model. With them quasi-static the off-state Q of a bit is 790 at tt and 534 at ff_hot instead of 302 and 196, a difference of about 0.2% in the loss of the whole tank at code 8, and the frequency at code 8 and tt moved from 2.4891 to 2.4898 GHz.

The centring capacitors were reset to 6.9 by 6.44 um, which puts code 8 at 2.48908 GHz and code 7 at 2.51086 GHz at tt (osc testbench, extracted blocks).

## Crossing corners with the wiring resistance

`scripts/crossings.py` ran the whole-VCO testbenches again at the seven crossing corners on the redrawn bank and varactor with the wiring resistance in the netlists, on 2026-12-26 from 00:34 to 01:07 UTC (commit 1ab55ea with the bank's pull devices quasi-static). A first attempt at 23:00 UTC, with the pull devices on the RF model and seven crossing runs side by side, ran every tuning testbench past signoff's 30-minute limit for a command, which led to the quasi-static pull devices above. The runs were stopped at 01:07 UTC to leave time for the records, so the osc testbench did not run at tt_bcs and tt_wcs and the startup testbench ran only at ss_cold_wcs and ff_cold_bcs; those cells read "not run". The trim error is taken from the tuning testbench's own trim at 1.2 V and 27 C, and the separate trim testbench was not rerun. Every figure that ran holds its row, kvco_centre and both reach rows.

| Corner | f at code 8 | Swing | Band reach | Trim error | Tuning low | Tuning high | Reach above | Reach below | Pushing | Kvco | t90 | Ripple |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_wcs | 2.476 GHz | 471 mVpp | 7.36% | 0.23% | 2.389 GHz | 2.597 GHz | 4.13% | 4.22% | 20.5 MHz/V | 395 MHz/V | 7.01 ns | 0.24% |
| ff_cold_bcs | 2.515 GHz | 430 mVpp | 4.70% | 0.36% | 2.405 GHz | 2.649 GHz | 5.59% | 4.16% | 10.6 MHz/V | 404 MHz/V | 5.63 ns | 0.06% |
| ff_hot_low_bcs | 2.491 GHz | 398 mVpp | 5.49% | 0.36% | 2.405 GHz | 2.649 GHz | 5.59% | 4.16% | 9.9 MHz/V | 348 MHz/V | not run | not run |
| ff_hot_low_wcs | 2.388 GHz | 465 mVpp | 3.48% | 0.03% | 2.391 GHz | 2.646 GHz | 5.80% | 4.40% | 8.8 MHz/V | 324 MHz/V | not run | not run |
| ss_hot_bcs | 2.560 GHz | 385 mVpp | 3.11% | 0.14% | 2.394 GHz | 2.597 GHz | 4.03% | 4.08% | 12.5 MHz/V | 351 MHz/V | not run | not run |
| tt_bcs | not run | not run | 3.65% | 0.15% | 2.397 GHz | 2.624 GHz | 4.81% | 4.28% | 12.7 MHz/V | 398 MHz/V | not run | not run |
| tt_wcs | not run | not run | 6.06% | 0.51% | 2.400 GHz | 2.638 GHz | 5.00% | 4.49% | 13.2 MHz/V | 372 MHz/V | not run | not run |

The tightest figures are the reach above the trim at ss_hot_bcs (4.03%, the same run as the locked ss_cold corner because the tuning testbench sets its own supply and temperature) and the band reach at ss_hot_bcs (3.11%).
