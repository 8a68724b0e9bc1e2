#!/usr/bin/env python3
"""bank unit Q testbench"""

import os
import sys

from vcobench.bank_units import (
    CELL,
    NetlistError,
    find_units,
    flatten,
    read_subcircuits,
    sensed_netlist,
)
from vcobench.measure import MeasureError
from vcobench.simulate import SimulationError, environment, run_deck
from vcobench.unit_q import bank_figures, describe, read_runs, unit_deck

LABEL = "bank_q"


def main() -> int:
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")

        # find the units in the bank, expanded if it is the schematic
        with open(netlist) as stream:
            cells = read_subcircuits(stream.read())
        bank = find_units(flatten(cells, CELL))
        for line in describe(bank):
            print(line, flush=True)

        # write the bank with a sense port on each unit's tank side
        sensed = os.path.join(folder, f"{CELL}_sensed.spice")
        with open(sensed, "w") as stream:
            stream.write(sensed_netlist(bank))

        # run codes 0, 1, 2, 4 and 8 at 2.5 GHz
        deck = unit_deck(bank, os.environ.get("SIGNOFF_CORNER", ""), header, netlist, sensed)
        temp = os.environ.get("SIGNOFF_TEMP")
        text = run_deck(deck, LABEL, float(temp) if temp else None)
        figures = bank_figures(bank, read_runs(text, bank))
    except (NetlistError, SimulationError, MeasureError, OSError) as error:
        print(f"bank_q: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
