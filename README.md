# 2.5 GHz LC VCO macro on IHP SG13G2

This is a differential LC voltage-controlled oscillator for the clock PLL of an optical-link SerDes, built on the IHP SG13G2 PDK. A cross-coupled sg13_lv NMOS pair sustains oscillation in a tank formed by an external centre-tapped coil (2 nH per side, Q of 10, 100 fF) and the capacitance of the core. A 4-bit binary cap_cmim bank sets the band, and AC-coupled PMOS varactors tune within the band from vcont. The tail current is a mirror of the 200 uA reference whose gate is RC-filtered, with a tail capacitor that shorts the second harmonic. A resistively loaded differential pair buffers the tank onto a 30 fF divider input per side. A production tester sets the band code with the Python trim procedure in `python/lcvco`. A Verilog-A model in `model/` gives the frequency and amplitude of the whole VCO from tables that its testbench takes from the circuit at each corner, and `doc/datasheet.md` is the user's guide to the macro.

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

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. `spice/vco_core.spice` wires the six blocks, and the testbenches in `benches/` include it with the coil and the sources in `benches/vco_fixture.spice`. The pair, the varactor and the bank are drawn from the PDK's PCells by `layout/`, and every whole-VCO row is simulated on their extracted netlists. The tail, the bias and the buffer stay schematics with estimated wire loads.

| Block | Contents |
|---|---|
| vco_pair | two sg13_lv NMOS of 36 fingers of 2 um each, cross-coupled, on the RF model, in a substrate-tie ring and an n-well ring on vdd |
| vco_varactor | per side, two PMOS halves of 30 (low) and 20 (high) fingers of 4 um by 0.4 um with source, drain and well on vcont, each under its own 1.95 pF cap_cmim to the tank and biased through 1.5 Mohm of rhigh, one half on vblow (near ground) and one on vbhigh (0.42 V at tt), and a 1 pF cap_cmim that decouples vcont, in a substrate-tie ring. Each gate bar is a stack of Metal1 to Metal5 plates with via fields into the capacitor's bottom plate, and vcont rises from every half to a TopMetal1 strap across the block |
| vco_bank | 15 repeated units of two 53 fF cap_cmim around a 13-finger NMOS switch (bits of 1, 2, 4 and 8 units), an image unit of bit 0 held off, the trim buffers and two 68 fF centring capacitors, in two mirrored rows on a TopMetal2 tank trunk. Each plate reaches its switch through via arrays and shared bars, and is held by a pull-down on en and a pull-up PMOS kept in weak inversion by one bias diode per row |
| vco_tail | eight 200 uA mirror units whose gate is filtered by 3.8 kohm of rppd and 0.5 pF (corner near 35 MHz with the gates), eight 24 um enable switches above them, and a 2 pF tail capacitor |
| vco_bias | the reference diode on the iref pin, the enable buffer, and the varactor biases taken from the diode through rppd and a replica of the varactor PMOS |
| vco_buffer | a 24 um NMOS pair with 700 ohm rppd loads and a 0.6 mA tail of three mirror units with their own enable switches, AC-coupled from the tank through 100 fF |

The tank devices (the pair, the varactors and the bank switches) use the PDK's RF model (rfmode=1). They are written finger by finger (ng=1 with the PDK's m), because the RF model lumps the gate and well resistance of a multi-finger instance, while Magic extracts one device per finger.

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

The pair, the varactor and the bank are extracted from their layout (capacitance only), with their fingers merged by `scripts/merge_fingers.py` and the computed resistance of every tank branch's wiring in series at the device and capacitor terminals (`make merged`). The tail, the bias and the buffer are schematics with estimated wire loads, so signoff labels every whole-VCO row "on the schematic", and the tank bus between the blocks is an estimate (see `signoff/pending`, macro-layout). Every figure below comes from `.ci/run` on a clean clone with an empty HOME, started on 2026-12-25 at 23:58 UTC (commit 1ab55ea). It took 32 min 18 s on 8 cores, with 224 min of user and 55 s of system CPU, and exited 0, so it ran 2 min 18 s over the 30 minutes that CI aims at. pytest passed all 309 tests, `scripts/layout_rules.py` and `scripts/tank_paths.py` passed, the whole-VCO run ended SIGNOFF OPEN with only pair_gm failing (printed as unmet and recorded as out of reach, with the three records in `doc/records/`), and the three block runs ended SIGNOFF PASS with the three planted faults caught. The commits after it change only the documents and the pending list (the rows ci-time and crossings-rerun). A machine with 2 cores would need about 2 hours for that CPU time, which has not been tried. A later clean-clone run of commit 66d447f (datasheet and design review text only), started on 2026-12-26 at 12:58 UTC, exited 0 in 27 min 3 s on 8 cores (180 min of user CPU) with 309 tests passed; its whole-VCO run ended SIGNOFF OPEN with only pair_gm failing and its three block runs SIGNOFF PASS, and its figures were not compared with the earlier run's one by one. The worst value over the four corners is given, with its corner. `doc/datasheet_records.md` gives every row at every corner from the earlier run of 18:23 UTC, before the wiring resistance was in the netlists, and has not been regenerated.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_tt (code 8, vcont 0.6 V) | 2.425 to 2.575 GHz | 2.490 GHz | tt | met |
| band_reach | at least 0.5% | 2.25% | ss_cold | met |
| trim_accuracy | at most 1.5% | 0.41% | tt | met |
| trim_accuracy_mismatch (4 samples) | at most 1.5% | 0.42% | tt, sample 2 | met |
| tuning_low | at most 2.425 GHz | 2.395 GHz | ss_cold | met |
| tuning_high | at least 2.575 GHz | 2.597 GHz | ss_hot | met |
| pushing | at most 60 MHz/V | 20.7 MHz/V | ss_cold | met |
| pushing_stretch | at most 25 MHz/V | 20.7 MHz/V | ss_cold | met |
| swing | at least 250 mVpp | 403 mVpp | ss_cold | met |
| startup_time | at most 20 ns | 8.66 ns | ss_hot | met |
| startup_ripple | at most 5% | 0.35% | ff_hot | met |
| power | at most 5 mW | 2.95 mW | tt | met |
| phase_noise (stretch, .noise estimate) | at most -110 dBc/Hz | -113.98 dBc/Hz | tt | met |
| model_agreement (model against the extracted core) | at most 1% | 0.024% | ff_hot | met |

The phase-noise figure is the power sum of a Leeson term for the tank and pair (-117.54 dBc/Hz), the varactor gate biases (-120.22 dBc/Hz) and the tail current (-118.89 dBc/Hz), and it assumes a noiseless vcont (`doc/datasheet.md`, Phase noise). The tank's loaded Q at tt with every wiring path counted is 8.14 (516 ohm differential across 4.01 nH, noise testbench), against the 8.5 that the tank budget plans. The model testbench builds the Verilog-A model's tables from driven runs of the extracted core at each corner and compares the model with the transistors at code 8 and vcont 0.6 V: at most 0.024% (ff_hot).

The project adds rows of its own on the tuning reach and slope and on the blocks:

| Row | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|
| tuning_reach_up (above the trimmed frequency, vcont 0.2 to 1.0 V, supply and temperature) | at least 3.7% | 4.03% | ss_cold | extracted core | met |
| tuning_reach_down (below the trimmed frequency, the same sweep) | at least 3.7% | 4.09% | ss_cold | extracted core | met |
| kvco_centre (slope between vcont 0.5 and 0.7 V) | 250 to 450 MHz/V | 427 MHz/V | ss_cold | extracted core | met |
| pair_gm (negative conductance per side) | at least 9.5 mS | 8.06 mS | ss_hot | extracted pair | open, out of reach after three recorded attempts |
| pair_load | at most 220 fF | 219.0 fF | ss_cold | extracted pair | met |
| bank_unit_q (each bit's on-state and off-state Q) | at least 50 | 59.4 | ss_hot | extracted bank | met |
| varactor_q | at least 10 | 12.5 | ff_hot | extracted varactor | met |
| gate_bias_noise (model, .noise) | at most -119 dBc/Hz | -120.2 dBc/Hz | tt | extracted core | met |
| pair_gneg, block alone with a 1.6 mA tail | at least 7.4 mS | 7.81 mS | ff_hot | extracted pair | met |
| varactor_q_block, block alone with fixed biases | at least 10 | 15.4 | ss_hot | extracted varactor | met |
| bank_unit_q_block, block alone | at least 50 | 59.4 | ss_hot | extracted bank | met |
| bank_dnl, block alone (worst step error at codes 1, 2, 4, 7 and 8) | at most 0.5 LSB | 0.078 LSB | ss_cold | extracted bank | met |

The tuning reach is measured from the frequency that the trim reached at 1.2 V and 27 C, so the tuning rows hold for any trim residue up to 0.6%. kvco_centre is within 23 MHz/V of its bound at ss_cold, and pair_load within 1.1 fF of its bound there. The bank's worst on-state Q is at ss_hot; its off-state Q is at least 193 at every corner (ff_hot), because the pull-ups of its plates sit in weak inversion, and the bank_q testbench judges both with every device on the plates on the PDK's RF model.

Each drawn block passes the PDK's DRC deck with no error and matches its schematic in LVS, and `scripts/layout_rules.py` finds no LU.b or wide-metal spacing violation. Three planted faults are caught: a pair drawn without its substrate ties (DRC), a bank switch sized at 5 fingers in both the schematic and the layout (bank_unit_q_block, 24.0 at ss_hot), and a unit of bit 2 left out of both the schematic and the layout, which moves the model's bank table (bank_dnl, 0.841 LSB at ss_cold).

`make paths` passed in the same run (its table is written to `build/paths/table.md`, and the design notes give its figures). Every cut of the tank nets, of the bank's 32 bottom plates and of the varactor's four gate nodes lies in a declared leg. A pair drain finger is at most 0.985 ohm from its tank port at the high-resistance metal corner (budget 1 ohm), a varactor coupling capacitor 0.044 ohm (budget 0.1 ohm), and every bank bit keeps an on-state Q of at least 55.6 and an off-state Q of at least 403 at ss_hot with the high corner's extra resistance counted (at least 50). The netlists carry 0.254 ohm on each side's pair drains, 0.098 and 0.143 ohm on the low and high varactor gates, 0.21 to 0.23 ohm on each varactor half's vcont return, 0.60 ohm on each bank plate's path to its switch and 0.40 to 0.85 ohm on each bank unit's top plate path, at 27 C.

| Block | Size | Area | Picture |
|---|---|---|---|
| vco_pair | 50.2 by 29.1 um | 1458.7 um2 | `doc/layout_vco_pair.png` |
| vco_varactor | 192.9 by 74.1 um | 14293 um2 | `doc/layout_vco_varactor.png` |
| vco_bank | 189.8 by 70.1 um | 13313 um2 | `doc/layout_vco_bank.png` |

The pictures are generated by `make pictures` from the drawn blocks.

Each drawn block's testbench was run at tt on its schematic and on its extraction with the wiring resistance (`signoff sim CONFIG BENCH --corner tt`, with and without `--schematic`, on 2026-12-26 at about 00:33 UTC, on commit 1ab55ea):

| Block | Figure | Schematic | Extracted |
|---|---|---|---|
| vco_pair | load per side | 271.4 fF | 217.7 fF |
| vco_pair | negative conductance per side | 8.70 mS | 8.71 mS |
| vco_varactor | swing per side, vcont 0.2 to 1.0 V | 486.6 fF | 462.0 fF |
| vco_varactor | worst Q | 17.0 | 17.6 |
| vco_bank | code 0 per side | 502.0 fF | 773.4 fF |
| vco_bank | step | 38.9 fF | 36.5 fF |
| vco_bank | worst on-state Q of a bit (bank_q) | 93.6 | 84.2 |
| vco_bank | worst off-state Q of a bit (bank_q) | 218.5 | 297.4 |

The schematic of the pair carries the PDK's pre-layout fringe terms, which the extraction replaces by the drawn wiring. The bank's extra capacitance at code 0 is mostly the TopMetal2 trunk and straps, which the band centring takes up. The extracted bank's on-state Q is lower than the schematic's by its wiring resistance (92.5 without it, design notes) and its off-state Q is higher, because the extracted plates carry more capacitance to the substrate, which lowers their swing.

In the mismatch samples every reading of one search is a separate ngspice run. `scripts/seed_repeat.py` shows that this keeps the sample: on 2026-12-25 at 05:40 UTC, on the first cut, it gave 2.485810 GHz twice with seed 1 and 2.486160 GHz with seed 2, at code 8 and tt.

## Using it

You need ngspice 45 with the PDK's OSDI models, OpenVAF, KLayout with the PDK's PCells, Magic and Netgen, Python 3.9 or newer with pytest, numpy and the klayout module, GNU make, and `signoff`, the sign-off command installed on the design machines. `.ci/run` installs the Python packages and runs the same steps as CI.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the three drawn blocks if needed, then runs the whole VCO at the typical corner and prints its frequency, swing and power (62 s in all, building included, on a fresh clone of commit 6b9010b on 2026-12-25 at 18:59 UTC) |
| `make test` | builds the gm/ID tables, the layout and the merged extractions, runs pytest, the own layout rule check and the tank-path check, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws vco_pair, vco_varactor and vco_bank into `build/gds/` |
| `make merged` | extracts the drawn blocks with Magic through signoff, merges their fingers and puts the computed tank wiring resistance in series at the device and capacitor terminals, into `build/merged/` |
| `make rules` | checks LU.b and the wide-metal spacing rules on the drawn blocks |
| `make paths` | checks that the declared tank paths cover every conductor of the tank nets and the branch plates on the GDS, and measures their resistance, inductance and current density against their budgets (with an osc run at ff_hot and a bank_q run at ss_hot), into `build/paths/table.md` |
| `make pictures` | renders the drawn blocks into `doc/layout_*.png` |
| `make crossings` | runs the whole-VCO testbenches at the seven crossing corners, outside CI |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/lcvco.osdi` |
| `make datasheet SIGNOFF_RUN=DIR` | makes the datasheet's runs (21 minutes on 8 cores, from 2026-12-25 17:57 UTC) and writes its records and plots into `doc/`, with the rows of the finished signoff run in DIR (default `build/signoff`), outside CI (needs matplotlib) |
| `signoff sim signoff/vco.toml model --corner tt` | builds the model's tables at one corner and compares the model with the transistors |
| `make gmid` | sweeps sg13_lv NMOS and PMOS into `build/gmid/` |
| `python3 scripts/gmid_tables.py lookup nmos 0.13 ss_hot --gmid 12` | reads one row of the tables |

`make paths` reads the `tank_paths()` declaration of each drawn block in `layout/`, a resistor network of straight strips and via arrays in the block's coordinates with the points where the tank current enters and the netlist element that each branch belongs to, and measures every leg on the drawn GDS. It extracts the GDS's own nets with KLayout and fails when a cut of a tank net or of a branch's far plate (the bank's bottom plates, the varactor's gate nodes) lies in no declared leg or stub, when a metal piece of such a net carries current along it with no declared strip, or when a declared window counts cuts that its metals do not enclose. It also fails when a pair drain finger is 1 ohm or more from its tank port at the high-resistance corner, when a varactor coupling capacitor is 0.1 ohm or more from its port, when a bank bit's on-state or off-state Q at ss_hot falls below 50 with the high corner's extra resistance counted, or when a via or strip carries more current than the PDK allows with the tank's RMS current of an osc run at ff_hot. A block whose breach is listed in `signoff/pending` as `tank-paths-CELL` is printed as open and does not fail, and a listed block that meets its budget fails until its row is removed. `make paths PATHS_DECLARATIONS=DIR` reads the declarations from another folder. The same script writes `build/paths/CELL.wires.json` for `make merged`, and `scripts/wire_resistors.py` puts those resistors (RWIRE) into the merged netlists at the typical values with the sheets' temperature coefficient.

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
| `layout/` | the KLayout script that draws the pair, the varactor and the bank, and the picture script |
| `benches/` | ngspice decks and the command testbenches (trim, tuning, model, noise, bank_q) |
| `python/lcvco/` | the trim procedure and its command line, the package that a tester installs |
| `benches/vcobench/` | the testbench helpers: the ngspice runner, the figure and envelope readers, the model's driven runs and tables, the phase-noise formulas, and the bank's unit finder and Q arithmetic |
| `scripts/` | the gm/ID table generator, the seed check, the finger merge, the own layout rule check, the tank-path check, the wiring resistor placement and the crossings runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `model/` | the Verilog-A model |
| `doc/` | the datasheet with its records and plots, the design review table, the design notes, and in `doc/records/` the records of the attempts behind a row that is out of reach |
