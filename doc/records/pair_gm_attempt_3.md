# pair_gm, attempt 3: nine tail units and 48 fingers per device

Record of one of the three attempts that keep the project's row pair_gm (at least 9.5 mS of
negative conductance per side at ss_hot) printed as out of reach. The design notes tell the
reasoning (Pair conductance and load); this file gives the change, the command and what it printed.

## Change against the committed design (commit 325c434)

- vco_tail: a ninth mirror unit XMT9 added beside XMT8, so nine units carry about 1.8 mA. The
  eight enable switches were left as they are.
- vco_pair: XM1 and XM2 with m=48 instead of m=36 (48 fingers of 2 um by 0.13 um per device).

## Run

    signoff sim signoff/vco.toml pair --corner ss_hot --schematic -j 1

on a copy of commit 325c434 with the change above, 2026-12-25, finished at 17:29 UTC. The schematic was run
because this pair size has no drawing.

    pair ss_hot: c_side_ff=340.4, gm_ms=9.5247
    row pair_gm, met on the schematic: 9.52475 mS (at least 9.5) at ss_hot
    row pair_load, missed on the schematic: 340.405 fF (at most 220) at ss_hot

## Result

The only attempt that reaches 9.5 mS, with 340 fF per side on the schematic, far over pair_load's
220 fF, and 1.8 mA of tail current against the plan's 1.4 mA, which takes the power and the
tuning span with it. The drawn pair's load is about 20% below the schematic's (217 against 271 fF
at tt for 36 fingers), which still leaves about 270 fF. An earlier run of this attempt, with the
schematic's default junctions, gave 9.53 mS and 355 fF (design notes, Pair conductance and load).
