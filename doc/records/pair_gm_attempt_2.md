# pair_gm, attempt 2: eight tail units and 40 fingers per device, drawn

Record of one of the three attempts that keep the project's row pair_gm (at least 9.5 mS of
negative conductance per side at ss_hot) printed as out of reach. The design notes tell the
reasoning (Pair conductance and load); this file gives the change, the command and what it printed.

## Change against the committed design (commit 325c434)

- vco_pair: XM1 and XM2 with m=40 instead of m=36, and the drawn pair with FINGERS = 40 in its
  layout module, so that the pair was drawn, extracted and merged at this size with its drain
  straps. The tail keeps its eight units (about 1.6 mA).

## Run

    make layout merged
    signoff sim signoff/vco.toml pair --corner ss_hot -j 1

on a copy of commit 325c434 with the change above, 2026-12-25, finished at 17:29 UTC, on the extracted pair.

    pair ss_hot: c_side_ff=229.57, gm_ms=8.3229
    row pair_gm, missed on the schematic: 8.32291 mS (at least 9.5) at ss_hot
    row pair_load, missed on the schematic: 229.574 fF (at most 220) at ss_hot

signoff words both rows "on the schematic" because the tail and bias in the bench are schematics;
the pair in this run is the extracted one.

## Result

8.32 mS at ss_hot, 3% above the committed 36 fingers, for 229.6 fF per side, which is already over
pair_load's 220 fF at ss_hot (the committed pair has 208.9 fF there and 218.8 fF at ss_cold). An
earlier run of this attempt on the pair without its present drain straps gave 8.32 mS and 217 fF
(228 fF at ss_cold).
