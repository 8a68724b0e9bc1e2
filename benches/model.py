#!/usr/bin/env python3
"""model testbench"""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from vcobench import tables
from vcobench.blocks import WINDOW_PERIODS, Point, run, window, write_variants
from vcobench.measure import MeasureError, figure
from vcobench.simulate import (
    ROOT, STEADY, Setting, SimulationError, code_bits, environment, run_deck, steady_frequency,
)

# judged point
CODE = 8
VCONT = 0.6
# first guess of the tank, then the amplitudes that bracket the balance
FIRST_FREQ = 2.5e9
AMPLITUDES = (0.35, 0.5, 0.65, 0.8)
# step above the balance for the amplitude slopes of the core and the varactor
AMPLITUDE_STEP = 0.1
VCONT_INDEX = round((VCONT - tables.VCONT_START) / tables.VCONT_STEP)
# reference source of the testbench fixture
IREF = 200e-6
IREF_SOURCE = 100e3
OSDI = os.path.join(ROOT, "build", "model", "lcvco.osdi")
# points run side by side, each ngspice on one thread
WORKERS = 4

DECK = """model at code {code}, vcont {vcont}
.include {header}
.include {root}/benches/vco_sources.spice

.param vsup={{vdd}}
.param vc={vcont}
.param b3={b3} b2={b2} b1={b1} b0={b0}
Ven enin 0 {{vsup}}
NVCO vdd 0 iref en vcont trim3 trim2 trim1 trim0 outp outn vco
{card}
.control
pre_osdi {osdi}
set num_threads=1
{steady}let amplitude_v = @nvco[amplitude]
echo "amplitude_v = $&amplitude_v"
.endc
.end
"""


def main() -> int:
    began = time.monotonic()
    if not os.path.exists(OSDI):
        print(f"model: {OSDI} is missing; build it with make model", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, "benches", "vco_fixture.spice")) as stream:
        coil = tables.coil(stream.read())
    inductance = coil[0]
    variants = write_variants()

    with ThreadPoolExecutor(WORKERS) as pool:
        # transistor run, judged at the end
        transistor = pool.submit(steady_frequency, Setting(code=CODE, vcont=VCONT))

        # balance the whole tank over amplitude at a first frequency
        points = [Point("tank", amplitude, FIRST_FREQ, VCONT, CODE) for amplitude in AMPLITUDES]
        results = list(pool.map(lambda point: run(point, variants), points))
        net = []
        for point, result in zip(points, results):
            total = window(result, point)
            c_tank = tank_capacitance(total, point.freq, inductance)
            net.append((point.amplitude, total.conductance, c_tank))
            print(f"tank at {point.amplitude:.2f} V: net {total.conductance * 1e3:+.4f} mS, "
                  f"{c_tank * 1e15:.1f} fF per side", flush=True)
        amplitude = tables.balance_amplitude([(a, g) for a, g, _ in net])
        freq = tables.resonance(inductance, interpolate([(a, c) for a, _, c in net], amplitude))
        print(f"balance at {amplitude:.4f} V, {freq / 1e9:.5f} GHz", flush=True)

        # core term against vcont and at a step above the balance, with the common-mode swing
        # that each tank run sets
        grid = [tables.VCONT_START + i * tables.VCONT_STEP for i in range(tables.VCONT_POINTS)]
        points = [Point("tank", amplitude, freq, vcont, CODE) for vcont in grid]
        points.append(Point("tank", amplitude * (1 + AMPLITUDE_STEP), freq, VCONT, CODE))
        results = list(pool.map(lambda point: run(point, variants), points))
        cores, commons = [], []
        for point, result in zip(points, results):
            cores.append(window(result, point, "core_p", "core_n"))
            columns = result["columns"]
            commons.append(tables.phasor(columns["time"], columns["common"], freq, result["start"],
                                         WINDOW_PERIODS, 2))
            print(f"core at {point.amplitude:.4f} V, vcont {point.vcont:.1f} V: "
                  f"{cores[-1].capacitance(freq) * 1e15:.2f} fF, {cores[-1].conductance * 1e3:+.4f} mS, "
                  f"common mode {abs(commons[-1]) * 1e3:.1f} mV at twice the frequency", flush=True)

        # varactor and bank tables driven with the tank's waveform at each vcont
        stepped = points[-1].amplitude
        var_points = [Point("varactor", a, freq, vcont, CODE, common)
                      for a in (amplitude, stepped) for vcont, common in zip(grid, commons)]
        bank_points = [Point("bank", amplitude, freq, VCONT, code, commons[VCONT_INDEX])
                       for code in range(tables.CODES)]
        drives = list(pool.map(lambda p: window(run(p, variants), p), var_points + bank_points))
        var = drives[:tables.VCONT_POINTS]
        var_step = drives[tables.VCONT_POINTS:2 * tables.VCONT_POINTS]
        bank = drives[2 * tables.VCONT_POINTS:]

        table = build_tables(cores, var, var_step, bank, results[VCONT_INDEX], points, coil)
        path = os.path.join(environment("SIGNOFF_DIR"), "model_tables.txt")
        tables.write_tables(path, table)
        table = tables.read_tables(path)

        # model at the judged point
        f_model, model_amplitude = model_run(table, coil)
        f_transistor = transistor.result()

    print(f"c_core_ff = {table.c_core[VCONT_INDEX] * 1e15:.3f}")
    print(f"c_var_ff = {table.c_var[VCONT_INDEX] * 1e15:.3f}")
    print(f"c_bank_ff = {table.c_bank[CODE] * 1e15:.3f}")
    print(f"amplitude_v = {table.amplitude:.4f}")
    print(f"model_amplitude_v = {model_amplitude:.4f}")
    print(f"harmonic_ppm = {table.harmonic * 1e6:.1f}")
    print(f"f_model_ghz = {f_model:.5f}")
    print(f"f_transistor_ghz = {f_transistor:.5f}")
    print(f"bench took {time.monotonic() - began:.0f} s")
    print(f"freq_error_pct = {tables.freq_error_pct(f_model, f_transistor):.4f}")
    return 0


def tank_capacitance(total: tables.Drive, freq: float, inductance: float) -> float:
    """Tank capacitance per side, coil included, from the admittance of the whole tank."""
    omega = 2 * math.pi * freq
    return (total.admittance.imag + 1 / (omega * inductance)) / omega


def build_tables(cores, var, var_step, bank, result, points, coil) -> tables.Tables:
    """The model's parameters from the driven runs at one corner.

    cores and points hold the tank runs at each vcont of the grid and, last, the one a step
    above the balanced amplitude at the judged vcont; result is the run at the judged point.
    """
    columns = result["columns"]
    core = cores[VCONT_INDEX]
    freq, amplitude = points[0].freq, points[0].amplitude
    step = points[-1].amplitude - amplitude

    def average(name):
        return tables.mean(columns["time"], columns[name], freq, result["start"], WINDOW_PERIODS)

    # tail current, and the pair's fundamental relative to a square wave of it, set so that
    # the model's loss sum gives the balanced amplitude
    i_tail = core.dc_current
    if not i_tail > 0:
        raise MeasureError(f"the core draws {i_tail!r} A from the tank")
    g_loss = coil[2] + var[VCONT_INDEX].conductance + bank[CODE].conductance
    eta = amplitude * g_loss / (4 / math.pi * i_tail)

    # harmonic correction on the whole tank at the judged point
    c_tank = coil[1] + core.capacitance(freq) + var[VCONT_INDEX].capacitance(freq) \
        + bank[CODE].capacitance(freq)
    harmonic = tables.groszkowski(core.harmonics, freq, c_tank, amplitude)

    # buffer outputs, reference pin and supply
    vdd = average("common")
    in_window = columns["time"] >= result["start"]
    swing = min(columns[name][in_window].max() - columns[name][in_window].min()
                for name in ("outp", "outn"))
    out_drop = vdd - (average("outp") + average("outn")) / 2
    v_iref = average("ref")
    i_iref = IREF + (vdd - v_iref) / IREF_SOURCE
    i_supply = average("supply") - i_iref

    return tables.Tables(
        freq=freq, amplitude=amplitude,
        c_core=[c.capacitance(freq) for c in cores[:tables.VCONT_POINTS]],
        dc_core=(cores[-1].capacitance(freq) - core.capacitance(freq)) / step,
        i_tail=i_tail, eta=eta, harmonic=harmonic,
        c_var=[d.capacitance(freq) for d in var], g_var=[d.conductance for d in var],
        dc_var=[(high.capacitance(freq) - low.capacitance(freq)) / step
                for low, high in zip(var, var_step)],
        c_bank=[d.capacitance(freq) for d in bank], g_bank=[d.conductance for d in bank],
        out_drop=out_drop, out_swing=swing, r_iref=v_iref / i_iref, i_supply=i_supply,
    )


def model_run(table: tables.Tables, coil, code: int = CODE, vcont: float = VCONT):
    """Frequency in GHz and differential tank amplitude in V of the Verilog-A model in ngspice."""
    deck = DECK.format(
        code=code, vcont=f"{vcont:g}", **code_bits(code),
        header=environment("SIGNOFF_HEADER"), root=ROOT, osdi=OSDI,
        card=tables.model_card(table, coil), steady=STEADY,
    )
    text = run_deck(deck, f"model_code{code}_vc{vcont:g}")
    return figure(text, "f_ghz"), figure(text, "amplitude_v")


def interpolate(points, x):
    points = sorted(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasureError(f"{x} is outside {points[0][0]} to {points[-1][0]}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
