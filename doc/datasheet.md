# 2.5 GHz LC VCO macro on IHP SG13G2

The macro is the oscillator of a SerDes clock PLL. It runs at 2.5 GHz with a 2 nH per side centre-tapped coil that you place outside the core, tunes from vcont with a negative Kvco of about 385 MHz/V at mid-range, and carries a 4-bit band trim that a production tester sets once at 1.2 V and 27 C. A cross-coupled NMOS pair sustains the oscillation on a tail current mirrored from your 200 uA reference, AC-coupled PMOS varactors tune it, and a binary cap_cmim bank sets the band. A resistively loaded differential buffer drives a divider input of up to 30 fF per side.

Every figure below names the run that made it and its source:

| Source | Meaning |
|---|---|
| extracted core | transistor runs on the extracted pair, varactor and bank (capacitance from their layout) with the tail, bias and buffer as schematics with estimated wire loads |
| model | the Verilog-A model in `model/lcvco.va` with the tables that its testbench takes from the extracted core at the same corner |
| .noise estimate | small-signal noise analysis at the balanced operating point, combined by formula |

The curves and tables behind this guide are in `doc/datasheet_records.md`, which `scripts/datasheet.py` (`make datasheet`) generates together with the plots (runs of 2026-12-25 from 17:57 to 18:49 UTC, on the drawn blocks of commit cdbc096, before the wiring resistance of the tank branches was in the netlists and before the bank and the varactor were redrawn). They have not been regenerated since, so the plots, the Kvco, amplitude, start-up waveform and model figures quoted from runs of `make datasheet` (runs S1, K1 to K4, G1, A1, M1 to M4, U1) describe that earlier netlist. The row tables, the vcont pin, the power and the phase-noise terms below come from the CI run on a clean clone of commit 1ab55ea that started on 2026-12-25 at 23:58 UTC, on the present blocks with their wiring resistance.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | core and buffer supply, coil centre tap |
| vss | ground | 0 V | ground and substrate |
| iref | input | 0.49 to 0.60 V | 200 uA reference current, sunk by the macro |
| en | input | CMOS | high runs the oscillator and the buffer |
| trim3 to trim0 | input | CMOS | band code, trim3 is the MSB, code 15 gives the lowest frequency |
| vcont | input | 0.2 to 1.0 V | tuning voltage, the frequency falls as vcont rises |
| tankp, tankn | inout | vdd DC, 0.6 V differential peak | coil ends |
| outp, outn | output | about 1.0 V DC, 0.4 to 0.48 Vpp each | buffered clock into the divider |

The loop filter must include the load of the vcont pin. With the oscillator held off, vcont presents 1.69 to 2.01 pF at 0.2 V, 2.22 to 2.63 pF at 0.6 V and 2.65 to 2.97 pF at 1.0 V over the four corners at 100 kHz, and it leaks at most 17.8 nA at 100 C (ff_hot, vcont 1.0 V; 2.7 nA at 0.6 V), mostly through the varactor gate oxide. The capacitance falls with frequency, because the varactor gates sit behind 1.5 Mohm of bias resistance: at vcont 0.6 V it is 2.61 pF at 1 kHz, 2.36 pF at 100 kHz and 2.32 pF at 1 MHz at tt, with the corner of the gate bias network at 36.7 kHz (32.6 to 49.0 kHz over the corners, where the capacitance is midway between its 1 kHz and 1 MHz values).

| Corner | 1 kHz | 100 kHz | 1 MHz | Corner of the gate bias |
|---|---|---|---|---|
| tt | 2.606 pF | 2.355 pF | 2.322 pF | 36.7 kHz |
| ss_cold | 2.450 pF | 2.216 pF | 2.160 pF | 49.0 kHz |
| ss_hot | 2.644 pF | 2.424 pF | 2.401 pF | 32.7 kHz |
| ff_hot | 2.884 pF | 2.633 pF | 2.606 pF | 32.6 kHz |

A loop filter designed on the 100 kHz figure sees about 10% more capacitance below 10 kHz. These figures come from the vcont_pin testbench (`signoff sim signoff/vco.toml vcont_pin --corner CORNER`, 2026-12-26 00:32 UTC, extracted varactor with its wiring resistance). The 1 pF decoupling capacitor inside the macro is part of these figures. The varactor n-wells add a junction to the substrate that no netlist holds, because the PDK has no model of a plain n-well junction: 613 um2 of well with 226 um of edge, about 0.15 pF at zero bias and 0.10 pF at 0.6 V (computed with the area and edge capacitance of the PDK's isolation-box n-well junction, 70 aF/um2 and 0.47 fF/um). The n-wells sit inside a closed substrate-tie ring, but any substrate voltage left inside the ring reaches vcont through this junction, and a millivolt on vcont moves the frequency by about 0.38 MHz.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -10 to 100 C |
| reference | 200 uA into iref (tested with 100 kohm and 1 pF across the source) |
| coil | 2 nH per side to vdd, Q of 10 at 2.5 GHz (314 ohm across each half), 100 fF per side |
| load | up to 30 fF per side on outp and outn |
| vcont | 0.2 to 1.0 V from the loop filter |
| en and trim pins | static CMOS levels (tested through 1 kohm with 100 ps edges) |

The tuning rows are guaranteed over vcont 0.2 to 1.0 V only. Below 0.2 V the high varactor half of each side moves towards accumulation at ss_cold, and the curve falls by only 0.4 MHz between vcont 0.10 and 0.15 V at code 8 (2.7147 and 2.7143 GHz, `signoff sim signoff/vco.toml osc --corner ss_cold --at vc=0.1` and `--at vc=0.15` with code 8, extracted core, 2026-12-25 18:52 UTC).

## Operation

With en low the tail and buffer currents are cut and both outputs sit at vdd. The reference diode, the mirror gate and its filter stay biased, so the oscillator starts without waiting for the filter. Raise en after vdd and iref are up. A fast rise of vdd also lifts the varactor gates through their coupling capacitors, and they return to their bias through 1.5 Mohm, so the frequency reads high at first. Allow at least 100 us after vdd is up before you read the frequency or expect the loop to hold lock. Once en is high, the tank grows from noise (a 1 uA, 0.5 ns current pulse stands in for noise in the testbenches) and reaches 90% of its final amplitude within 9.3 ns at the slowest corner (ff_hot).

Set the band code once at test with the trim procedure below, at 1.2 V, 27 C and vcont 0.6 V. The loop then holds the frequency with vcont over supply and temperature, within the tuning range given below.

## Frequency and tuning

![Frequency against vcont for the 16 band codes at tt](datasheet_tuning_tt.png)

![Frequency against vcont at the four corners](datasheet_tuning_corners.png)

Each band code moves the frequency by about 0.90% near the centre at vcont 0.6 V, and the step grows from 0.82% at code 15 to 1.05% at code 0 because frequency goes as the inverse square root of capacitance (model, run S1 of `make datasheet`). Codes 7 and 8 bracket 2.5 GHz at tt. The model curves (lines) come from the model testbench's tables at each corner, and the markers are transistor runs of the extracted core at codes 0, 8 and 15 and vcont 0.2, 0.6 and 1.0 V, at tt, ss_cold and ff_hot.

| Row at every corner | Limit | Worst | Corner |
|---|---|---|---|
| untrimmed frequency at code 8, vcont 0.6 V (tt only) | 2.425 to 2.575 GHz | 2.490 GHz | tt |
| margin by which codes 0 and 15 bracket 2.5 GHz | at least 0.5% | 2.25% | ss_cold |
| error after trim, 1.2 V, 27 C | at most 1.5% | 0.41% | tt |
| error after trim, four mismatch samples at tt | at most 1.5% | 0.42% | tt, sample 2 |
| lowest frequency over vcont, supply and temperature with the corner's code | at most 2.425 GHz | 2.395 GHz | ss_cold |
| highest frequency over vcont, supply and temperature with the corner's code | at least 2.575 GHz | 2.597 GHz | ss_hot |
| reach above the trimmed frequency over vcont, supply and temperature (project row) | at least 3.7% | 4.03% | ss_cold |
| reach below the trimmed frequency over vcont, supply and temperature (project row) | at least 3.7% | 4.09% | ss_cold |

The two reach rows are taken from the same runs as the lowest and highest frequency. They keep the lowest and highest frequency within their limits for any trim residue up to 0.6%, so the tuning range does not depend on where within half a band step the trim lands.

## Kvco

![Kvco against vcont](datasheet_kvco.png)

Kvco is negative, and its magnitude is given here. Between vcont 0.5 and 0.7 V at code 8 it is 385.1 MHz/V at tt and 323.9 to 433.2 MHz/V over the four corners (kvco testbench, runs K1 to K4 of `make datasheet`, extracted core), which the project holds to 250 to 450 MHz/V. The slope falls towards both ends of the range, most at ff_hot above vcont 0.8 V.

![Kvco against modulation frequency at tt](datasheet_kvco_modulation.png)

The varactor gates are biased through 1.5 Mohm with about 2 pF to the tank, so their corner lies near 50 kHz. Above it the gates follow vcont through the coupling capacitors (by 0.23 for the low halves and 0.06 for the high halves at 1 MHz), and the Kvco that the loop sees falls to 0.82 of its DC value (317.2 against 385.1 MHz/V at tt), with a pole-zero doublet that lags by at most 5.4 degrees between 30 and 50 kHz (runs G1 and A1 of `make datasheet`). Design the loop with the lower value above about 300 kHz.

## Supply pushing

Frequency pushing between 1.20 and 1.26 V at vcont 0.6 V is at most 21.0 MHz/V (ss_cold), against the 60 MHz/V limit and the 25 MHz/V stretch goal. This figure holds for slow changes of the supply, and it comes from the junctions of the pair and the bank, which follow the tank's common mode at vdd, and from the amplitude. Above the corner of the varactor gate bias (see Kvco), a change of vdd moves the tank's common mode, which reaches the varactor gates through their coupling capacitors, and pushes the frequency many times harder than the steady figure.

## Amplitude and output

The tank swings about 0.61 V differential peak at tt (0.57 to 0.61 V over the corners at code 8 and vcont 0.6 V, model testbench, runs M1 to M4). It is about 11% larger at vcont 0.2 V, where the varactor loses least. The buffer switches fully, so its outputs swing 399 to 479 mVpp each around about 1.0 V into 30 fF, against the 250 mVpp limit.

## Start-up

![Start-up envelope at ff_hot](datasheet_startup.png)

| Row at every corner | Limit | Worst | Corner |
|---|---|---|---|
| enable edge to 90% of the final amplitude | at most 20 ns | 8.66 ns | ss_hot |
| envelope ripple from 40 to 60 ns | at most 5% | 0.35% | ff_hot |

The envelope overshoots once by about 11% near 14 ns at ff_hot (0.648 V against a mean of 0.582 V differential peak from 40 to 60 ns, read from the tank waveform of run U1 of `make datasheet`) before it settles.

## Power

The macro draws 2.95 mW at tt from the supply and the reference together, against the 5 mW limit: about 1.66 mA of tail current, 0.6 mA in the buffer and 0.2 mA in the reference branch.

## Phase noise

The phase noise at 1 MHz offset is an estimate, because ngspice has no periodic noise analysis. It adds three terms at tt, code 8 and vcont 0.6 V (noise testbench in the CI run of 2026-12-25 at 23:58 UTC, .noise estimate on the extracted core with its wiring resistance):

| Term | How | At 1 MHz |
|---|---|---|
| tank and pair | Leeson with F = 3.32 from .noise at the tank, loaded Q of 8.14 and 0.611 V differential peak | -117.5 dBc/Hz |
| varactor gate biases | .noise across each varactor times its gate sensitivity (142 and 62 MHz/V per gate) | -120.2 dBc/Hz |
| tail current | 96.9 pA per root hertz times 16.6 MHz/mA | -118.9 dBc/Hz |
| total | | -114.0 dBc/Hz |

The loaded Q of 8.14 counts the wiring resistance of every tank branch (516 ohm of differential loss across 4.01 nH at 2.4898 GHz), against the 8.5 that the tank's budget plans.

The stretch goal is -110 dBc/Hz. .noise at the balanced operating point counts the pair at its small-signal gm for the whole cycle, so the tank term is about 2 dB pessimistic, and it sees no tail noise near twice the oscillation frequency, so the estimate cannot show the tail filter.

The estimate assumes a noiseless vcont. Noise on vcont adds Kvco times its density: with Kvco at 1 MHz of 316 MHz/V, the 12.9 nV per root hertz of a 10 kohm resistor alone gives -110.8 dBc/Hz (the same CI run). Keep the loop filter's noise at 1 MHz well below that.

## Area

| Block | Size | Area |
|---|---|---|
| vco_pair | 50.2 by 29.1 um | 1458.7 um2 |
| vco_varactor | 192.9 by 74.1 um | 14292.9 um2 |
| vco_bank | 189.8 by 70.1 um | 13313 um2 |

The areas are signoff's layout figures of the drawn blocks in the CI run of 2026-12-25 at 23:58 UTC. The pair and the varactor include their closed substrate-tie rings, and the pair its n-well ring on vdd; the bank is folded into two mirrored rows on a central tank trunk. The tail, the bias and the buffer are not drawn yet, and the tank bus between the blocks is estimated at 40 fF per side.

## Trim procedure

The tester runs

    lcvco-trim --target 2.5 --command "measure-frequency {code}"

which runs the given command for each code that the search needs and reads its last line as the frequency in GHz, or `lcvco-trim --readings FILE` with one "code GHz" pair a line. The search sets trim3 to trim0 in turn from code 0 and keeps a bit while the reading is still above the target. It then compares the codes on either side of the target, reading only a code that it has not read, and keeps the closer one. An exact tie goes to the lower code. At most five readings are taken. A reading that is missing, not a number, not positive or outside 1 to 5 GHz stops the search with exit status 2, and a target outside the band returns the end code with the status below_band or above_band.

| Output line | Meaning |
|---|---|
| `code = N` | the chosen code |
| `freq_ghz = X` | its reading |
| `error_pct = Y` | absolute error from the target, `none` outside the band |
| `status = S` | ok, below_band or above_band |

Allow at least 100 us after vdd comes up and after each code change before a reading. A bit that turns off lifts its capacitors' bottom plates to vdd through weak pull-ups of a few nanoamperes, which takes about 25 us at ss_cold (80 fF and 1.14 V at 3.7 nA), and its capacitance is not final before then. A bit that turns on settles within nanoseconds.

## Behavioural model

`model/lcvco.va` is a Verilog-A model for OpenVAF with the macro's pins. It integrates phase on an internal node, and its frequency comes from the coil and the sum of a core term, the coil's capacitance, a varactor table against vcont and a bank table against code, with a correction for the harmonic currents. The core and varactor terms carry their slopes against amplitude, and the model works out the amplitude from the tail current and the loss of the loaded tank. `make model` compiles it, and `signoff sim signoff/vco.toml model --corner CORNER` builds its tables at one corner from driven runs of the circuit (in `model_tables.txt` of the run folder) and compares it with the transistors at code 8 and vcont 0.6 V.

| Corner | Model | Extracted core | Error |
|---|---|---|---|
| tt | 2.48740 GHz | 2.48685 GHz | 0.022% |
| ss_cold | 2.58598 GHz | 2.58569 GHz | 0.011% |
| ss_hot | 2.44770 GHz | 2.44721 GHz | 0.020% |
| ff_hot | 2.38529 GHz | 2.38467 GHz | 0.026% |

These are runs M1 to M4 of `make datasheet` (2026-12-25, 17:57 to 18:04 UTC). Away from that point the model lies within -0.065 and +0.121% of the 27 transistor points of the same run (codes 0, 8 and 15, vcont 0.2, 0.6 and 1.0 V, at tt, ss_cold and ff_hot). The model gives frequency, tank amplitude, output swing, supply current and the iref pin's load. It has no start-up transient, no noise and no supply or temperature dependence of its own, so take the tables at the corner that you need.
