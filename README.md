# 2.5 GHz LC VCO macro on IHP SG13G2

This is a differential LC voltage-controlled oscillator for the clock PLL of an optical-link SerDes, built on the IHP SG13G2 PDK. A cross-coupled sg13_lv NMOS pair sustains oscillation in a tank formed by an external centre-tapped coil (2 nH per side, Q of 10, 100 fF) and the capacitance of the core. A 4-bit binary cap_cmim bank sets the band, and AC-coupled PMOS varactors tune within the band from vcont. The tail current is a mirror of the 200 uA reference whose gate is RC-filtered, with a tail capacitor that shorts the second harmonic. A resistively loaded differential pair buffers the tank onto a 30 fF divider input per side. A production tester sets the band code with the Python trim procedure in `python/lcvco`.

```
                   vdd
                    |
        coil, 2 x (2 nH, 314 ohm, 100 fF), outside the core
          |                                     |
 tankp ---+------+----------+----------+--------+--- tankn
                 |          |          |        |
             vco_pair  vco_varactor  vco_bank  vco_buffer --> outp, outn
                 |       ^     ^        ^        ^
               tail    vcont  vblow,   trim3..0  iref, enq
                 |            vbhigh
             vco_tail <-- iref, enq
                              ^
  iref, en --> vco_bias --> enq, vblow, vbhigh
```

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. `spice/vco_core.spice` wires the six blocks, and the testbenches in `benches/` include it with the coil and the sources in `benches/vco_fixture.spice`.

| Block | Contents |
|---|---|
| vco_pair | two 80 um sg13_lv NMOS, cross-coupled |
| vco_varactor | per side, two 80 um / 0.5 um PMOS halves with source, drain and well on vcont, each coupled to the tank by 1.95 pF of cap_cmim and biased through 100 kohm of rhigh, one half on vblow (near ground) and one on vbhigh (0.42 V at tt) |
| vco_bank | 15 repeated units of two 53 fF cap_cmim around a 22 um NMOS switch (bits of 1, 2, 4 and 8 units), the trim buffers and two 156 fF centring capacitors |
| vco_tail | seven 200 uA mirror units whose gate is filtered by 3.8 kohm of rppd and 0.5 pF (corner near 38 MHz with the gates), seven 24 um enable switches above them, and a 2 pF tail capacitor |
| vco_bias | the reference diode on the iref pin, the enable buffer, and the varactor biases taken from the diode through rppd and a replica of the varactor PMOS |
| vco_buffer | a 24 um NMOS pair with 700 ohm rppd loads and a 0.6 mA tail of three mirror units with their own enable switches, AC-coupled from the tank through 100 fF |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | core and buffer supply, coil centre tap |
| vss | ground | 0 V | ground and substrate |
| iref | input | 0.49 to 0.60 V | 200 uA reference current, sunk by the macro |
| en | input | CMOS | high runs the oscillator and the buffer |
| trim3 to trim0 | input | CMOS | band code, trim3 is the MSB, code 15 gives the lowest frequency |
| vcont | input | 0.2 to 1.0 V | tuning voltage, the frequency falls as vcont rises |
| tankp, tankn | inout | vdd DC | coil ends |
| outp, outn | output | about 0.99 V DC, 0.45 Vpp | buffered clock into the divider |

## Results

Every figure below is from the schematic with estimated wire loads, because no block is drawn yet. They come from `.ci/run` on a clean clone on 2026-12-25 at 05:36 UTC, whose `signoff run signoff/vco.toml` took 6 min 0 s on 8 cores and 39 min 18 s of CPU and ended SIGNOFF OPEN. The worst value over the four corners is given, with its corner.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_tt (code 8, vcont 0.6 V) | 2.425 to 2.575 GHz | 2.486 GHz | tt | met |
| band_reach | at least 0.5% | 2.35% | ss_cold | met |
| trim_accuracy | at most 1.5% | 0.57% | ff_hot | met |
| trim_accuracy_mismatch (4 samples) | at most 1.5% | 0.53% | tt | met |
| tuning_low | at most 2.425 GHz | 2.380 GHz | tt | met |
| tuning_high | at least 2.575 GHz | 2.609 GHz | ss_cold | met |
| pushing | at most 60 MHz/V | 19.4 MHz/V | ss_cold | met |
| pushing_stretch | at most 25 MHz/V | 19.4 MHz/V | ss_cold | met |
| swing | at least 250 mVpp | 393 mVpp | ss_cold | met |
| startup_time | at most 20 ns | 9.02 ns | ss_hot | met |
| startup_ripple | at most 5% | 0.22% | ss_hot | met |
| power | at most 5 mW | 2.70 mW | tt | met |
| phase_noise (stretch) | at most -110 dBc/Hz | not measured | | open |
| model_agreement | at most 1% | not measured | | open |

The project adds rows of its own on the tuning slope and on the blocks:

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| kvco_centre (slope between vcont 0.5 and 0.7 V) | 250 to 450 MHz/V | 409 MHz/V | ss_cold | met |
| pair_gm | at least 9.5 mS | 8.27 mS | ss_hot | open |
| pair_load | at most 220 fF | 212 fF | ff_hot | met |
| bank_unit_q | at least 50 | 55.1 | ss_hot | met |

In the mismatch samples every reading of one search is a separate ngspice run. `scripts/seed_repeat.py` shows that this keeps the sample: on 2026-12-25 at 05:40 UTC it gave 2.485810 GHz twice with seed 1 and 2.486160 GHz with seed 2, at code 8 and tt.

Each testbench was timed at tt through `signoff sim signoff/vco.toml BENCH --corner tt`, with the eight started at once on 8 cores, on 2026-12-25 at 05:10 UTC and on the design before the last varactor change:

| Testbench | Runs | Time |
|---|---|---|
| osc | 1 | 31 s |
| band | 2 | 60 s |
| startup | 1 | 59 s |
| pushing | 2 | 56 s |
| kvco | 2 | 62 s |
| trim | 4 or 5 | 105 s |
| tuning | 12 or 13 | 250 s |
| pair | AC only | 1 s |
| bank | AC only | not timed |

## Using it

You need ngspice 45 with the PDK's OSDI models, Python 3.9 or newer with pytest and numpy, GNU make, and `signoff`, the sign-off command installed on the design machines. `.ci/run` installs the Python packages and runs the same steps as CI.

| Command | What it does |
|---|---|
| `make sim` | runs the whole VCO at the typical corner and prints its frequency, swing and power |
| `make test` | builds the gm/ID tables, runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make gmid` | sweeps sg13_lv NMOS and PMOS into `build/gmid/` |
| `python3 scripts/gmid_tables.py lookup nmos 0.13 ss_hot --gmid 12` | reads one row of the tables |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`, which lists every unmet row and every part not yet built. SIGNOFF FAIL means that a row failed that is not on that list.

## Trim procedure

The tester calls `lcvco-trim` (or `python3 -m lcvco`), which takes frequency readings from a file (`--readings FILE`, one "code GHz" pair a line) or from a command that it runs for each code (`--command "CMD {code}"`). The search sets trim3 to trim0 in turn from code 0 and keeps a bit while the reading is still above the target. It then compares the codes on either side of the target, reading only a code it has not read yet, and keeps the closer one. An exact tie goes to the lower code. At most five readings are taken. A reading that is missing, not a number, not positive or outside 1 to 5 GHz stops the search with exit status 2. A target outside the band returns the end code with the status below_band or above_band.

| Output line | Meaning |
|---|---|
| `code = N` | the chosen code |
| `freq_ghz = X` | its reading |
| `error_pct = Y` | absolute error from the target, `none` outside the band |
| `status = S` | ok, below_band or above_band |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the six blocks and vco_core |
| `benches/` | ngspice decks and the command testbenches (trim, tuning) |
| `python/lcvco/` | the trim procedure, its command line and the testbench helpers |
| `scripts/` | the gm/ID table generator and the seed check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |
