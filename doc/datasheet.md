# 2.5 GHz LC VCO macro on IHP SG13G2

The macro is the oscillator of a SerDes clock PLL. It runs at 2.5 GHz with a 2 nH per side centre-tapped coil that you place outside the core, tunes from vcont with a negative Kvco of about 370 MHz/V at mid-range, and carries a 4-bit band trim that a production tester sets once at 1.2 V and 27 C. A cross-coupled NMOS pair sustains the oscillation on a tail current mirrored from your 200 uA reference, AC-coupled PMOS varactors tune it, and a binary cap_cmim bank sets the band. A resistively loaded differential buffer drives a divider input of up to 30 fF per side.

Every figure below names the run that made it and its source:

| Source | Meaning |
|---|---|
| extracted core | transistor runs on the extracted pair, varactor and bank (capacitance from their layout) with the tail, bias and buffer as schematics with estimated wire loads |
| model | the Verilog-A model in `model/lcvco.va` with the tables that its testbench takes from the extracted core at the same corner |
| .noise estimate | small-signal noise analysis at the balanced operating point, combined by formula |

The curves and tables behind this guide are in `doc/datasheet_records.md`, which `make datasheet` generates together with the plots (runs of 2026-12-25 from 11:12 to 11:42 UTC). Every row at every corner is listed there too, from the CI run on a clean clone that started on 2026-12-25 at 11:42 UTC. The row tables below give the worst corner of that run. The later clean-clone CI runs that started at 12:47 and 13:09 UTC the same day gave the same worst figure for every row, to the digits printed in the records.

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

The loop filter must include the load of the vcont pin. With the oscillator held off, vcont presents 1.61 to 1.93 pF at 0.2 V, 2.14 to 2.55 pF at 0.6 V and 2.58 to 2.89 pF at 1.0 V over the four corners at 100 kHz, and it leaks at most 17.8 nA at 100 C (ff_hot, vcont 1.0 V; 2.7 nA at 0.6 V), mostly through the varactor gate oxide (vcont_pin testbench, `signoff sim signoff/vco.toml vcont_pin`, 2026-12-25 16:03 UTC, extracted varactor). The 1 pF decoupling capacitor inside the macro is part of these figures. The varactor n-wells add a junction to the substrate that no netlist holds, because the PDK has no model of a plain n-well junction: 613 um2 of well with 226 um of edge, about 0.15 pF at zero bias and 0.10 pF at 0.6 V (computed with the area and edge capacitance of the PDK's isolation-box n-well junction, 70 aF/um2 and 0.47 fF/um). The n-wells sit inside a closed substrate-tie ring, but any substrate voltage left inside the ring reaches vcont through this junction, and a millivolt on vcont moves the frequency by about 0.38 MHz.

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

The tuning rows are guaranteed over vcont 0.2 to 1.0 V only. Below 0.2 V the high varactor half of each side moves towards accumulation at ss_cold, and the curve is flat within 0.1 MHz between vcont 0.10 and 0.15 V at code 8.

## Operation

With en low the tail and buffer currents are cut and both outputs sit at vdd. The reference diode, the mirror gate and its filter stay biased, so the oscillator starts without waiting for the filter. Raise en after vdd and iref are up. The tank then grows from noise (a 1 uA, 0.5 ns current pulse stands in for noise in the testbenches) and reaches 90% of its final amplitude within 8.7 ns at the slowest corner (ss_hot).

Set the band code once at test with the trim procedure below, at 1.2 V, 27 C and vcont 0.6 V. The loop then holds the frequency with vcont over supply and temperature, within the tuning range given below.

## Frequency and tuning

![Frequency against vcont for the 16 band codes at tt](datasheet_tuning_tt.png)

![Frequency against vcont at the four corners](datasheet_tuning_corners.png)

Each band code moves the frequency by about 0.92% near the centre at vcont 0.6 V, and the step grows from 0.82% at code 15 to 1.06% at code 0 because frequency goes as the inverse square root of capacitance (model, run S1 of `make datasheet`). Codes 7 and 8 bracket 2.5 GHz at tt. The model curves (lines) come from the model testbench's tables at each corner, and the markers are transistor runs of the extracted core at codes 0, 8 and 15 and vcont 0.2, 0.6 and 1.0 V, at tt, ss_cold and ff_hot.

| Row at every corner | Limit | Worst | Corner |
|---|---|---|---|
| untrimmed frequency at code 8, vcont 0.6 V (tt only) | 2.425 to 2.575 GHz | 2.487 GHz | tt |
| margin by which codes 0 and 15 bracket 2.5 GHz | at least 0.5% | 2.13% | ss_cold |
| error after trim, 1.2 V, 27 C | at most 1.5% | 0.40% | tt |
| error after trim, four mismatch samples at tt | at most 1.5% | 0.43% | tt, sample 2 |
| lowest frequency over vcont, supply and temperature with the corner's code | at most 2.425 GHz | 2.393 GHz | ss_hot |
| highest frequency over vcont, supply and temperature with the corner's code | at least 2.575 GHz | 2.585 GHz | ss_cold |

## Kvco

![Kvco against vcont](datasheet_kvco.png)

Kvco is negative, and its magnitude is given here. Between vcont 0.5 and 0.7 V at code 8 it is 374.1 MHz/V at tt and 308.7 to 393.9 MHz/V over the four corners (kvco testbench, runs K1 to K4 of `make datasheet`, extracted core), which the project holds to 250 to 450 MHz/V. The slope falls towards both ends of the range, most at ff_hot above vcont 0.8 V.

![Kvco against modulation frequency at tt](datasheet_kvco_modulation.png)

The varactor gates are biased through 1.5 Mohm with about 2 pF to the tank, so their corner lies near 50 kHz. Above it the gates follow vcont through the coupling capacitors (by 0.20 for the low halves and 0.08 for the high halves at 1 MHz), and the Kvco that the loop sees falls to 0.85 of its DC value (316.4 against 374.1 MHz/V at tt), with a pole-zero doublet that lags by at most 4.7 degrees near 40 kHz. Design the loop with the lower value above about 300 kHz.

## Supply pushing

Frequency pushing between 1.20 and 1.26 V at vcont 0.6 V is at most 18.5 MHz/V (ss_cold), against the 60 MHz/V limit and the 25 MHz/V stretch goal. Nothing in the core lets the supply into the varactor bias. The remaining pushing comes from the junctions of the pair and the bank, which follow the tank's common mode at vdd, and from the amplitude.

## Amplitude and output

The tank swings about 0.61 V differential peak at tt (0.58 to 0.62 V over the corners at code 8 and vcont 0.6 V, model testbench). It is 10% larger at vcont 0.2 V, where the varactor loses least. The buffer switches fully, so its outputs swing 399 to 478 mVpp each around about 1.0 V into 30 fF, against the 250 mVpp limit.

## Start-up

![Start-up envelope at ss_hot](datasheet_startup.png)

| Row at every corner | Limit | Worst | Corner |
|---|---|---|---|
| enable edge to 90% of the final amplitude | at most 20 ns | 8.69 ns | ss_hot |
| envelope ripple from 40 to 60 ns | at most 5% | 0.38% | ff_hot |

The envelope overshoots once by about 11% near 13 ns at ss_hot (0.64 V against a final 0.574 V differential peak, run U1 of `make datasheet`) before it settles.

## Power

The macro draws 2.94 mW at tt from the supply and the reference together, against the 5 mW limit: about 1.66 mA of tail current, 0.6 mA in the buffer and 0.2 mA in the reference branch.

## Phase noise

The phase noise at 1 MHz offset is an estimate, because ngspice has no periodic noise analysis. It adds three terms at tt, code 8 and vcont 0.6 V (noise testbench, run N1 of `make datasheet` at 11:25 UTC, .noise estimate on the extracted core):

| Term | How | At 1 MHz |
|---|---|---|
| tank and pair | Leeson with F = 3.35 from .noise at the tank, loaded Q of 8.24 and 0.608 V differential peak | -117.5 dBc/Hz |
| varactor gate biases | .noise across each varactor times its gate sensitivity (128 and 71 MHz/V per gate) | -120.4 dBc/Hz |
| tail current | 96.9 pA per root hertz times 13.8 MHz/mA | -120.5 dBc/Hz |
| total | | -114.5 dBc/Hz |

The stretch goal is -110 dBc/Hz. .noise at the balanced operating point counts the pair at its small-signal gm for the whole cycle, so the tank term is about 2 dB pessimistic, and it sees no tail noise near twice the oscillation frequency, so the estimate cannot show the tail filter.

The estimate assumes a noiseless vcont. Noise on vcont adds Kvco times its density: with Kvco at 1 MHz of 321 MHz/V, the 12.9 nV per root hertz of a 10 kohm resistor alone gives -110.7 dBc/Hz. Keep the loop filter's noise at 1 MHz well below that.

## Area

| Block | Size | Area |
|---|---|---|
| vco_pair | 46.1 by 10.5 um | 482.6 um2 |
| vco_varactor | 190.1 by 72.7 um | 13813.6 um2 |
| vco_bank | 337.9 by 35.2 um | 11894.8 um2 |

The areas are signoff's layout figures of the drawn blocks in the CI run. The tail, the bias and the buffer are not drawn yet, and the tank bus between the blocks is estimated at 40 fF per side.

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

## Behavioural model

`model/lcvco.va` is a Verilog-A model for OpenVAF with the macro's pins. It integrates phase on an internal node, and its frequency comes from the coil and the sum of a core term, the coil's capacitance, a varactor table against vcont and a bank table against code, with a correction for the harmonic currents. The core and varactor terms carry their slopes against amplitude, and the model works out the amplitude from the tail current and the loss of the loaded tank. `make model` compiles it, and `signoff sim signoff/vco.toml model --corner CORNER` builds its tables at one corner from driven runs of the circuit (in `model_tables.txt` of the run folder) and compares it with the transistors at code 8 and vcont 0.6 V.

| Corner | Model | Extracted core | Error |
|---|---|---|---|
| tt | 2.48758 GHz | 2.48692 GHz | 0.027% |
| ss_cold | 2.59268 GHz | 2.59246 GHz | 0.008% |
| ss_hot | 2.44095 GHz | 2.44041 GHz | 0.022% |
| ff_hot | 2.37652 GHz | 2.37577 GHz | 0.032% |

These are runs M1 to M4 of `make datasheet` (2026-12-25, 11:12 to 11:20 UTC). Away from that point the model lies within -0.072 and +0.145% of the 27 transistor points of the same run (codes 0, 8 and 15, vcont 0.2, 0.6 and 1.0 V, at tt, ss_cold and ff_hot). The model gives frequency, tank amplitude, output swing, supply current and the iref pin's load. It has no start-up transient, no noise and no supply or temperature dependence of its own, so take the tables at the corner that you need.
