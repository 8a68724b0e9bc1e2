# pair_gm, attempt 1: seven tail units and 40 fingers per device

Record of one of the three attempts that keep the project's row pair_gm (at least 9.5 mS of
negative conductance per side at ss_hot) printed as out of reach. The design notes tell the
reasoning (Pair conductance and load); this file gives the change, the command and what it printed.

## Change against the committed design (commit 325c434)

- vco_tail: the eighth mirror unit XMT8 removed, so seven units carry about 1.4 mA, the tail that
  the specification's plan asks for. The eight enable switches were left as they are.
- vco_pair: XM1 and XM2 with m=40 instead of m=36 (40 fingers of 2 um by 0.13 um per device).

## Run

    signoff sim signoff/vco.toml pair --corner ss_hot --schematic -j 1

on a copy of commit 325c434 with the change above, 2026-12-25, finished at 17:29 UTC. The schematic was run
because this pair size has no drawing.

    pair ss_hot: c_side_ff=282.12, gm_ms=7.5823
    row pair_gm, missed on the schematic: 7.58225 mS (at least 9.5) at ss_hot
    row pair_load, missed on the schematic: 282.123 fF (at most 220) at ss_hot

## Result

7.58 mS at ss_hot, below the committed design's 8.06 mS: at 1.4 mA the conductance falls with the
current although the pair is wider. An earlier run of this attempt, with the schematic's default
junctions, gave 7.57 mS and 294 fF (design notes, Pair conductance and load). The schematic
carries the kit's pre-layout fringe terms, so its load reads about 25% above the drawn pair's.
