#!/usr/bin/env python3
"""phase-noise testbench"""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from typing import Dict, Tuple

from vcobench import tables
from vcobench.measure import MeasureError, figure
from vcobench.noise import (
    DeckError,
    fm_dbc,
    kvco_at_offset,
    group_power,
    leeson_dbc,
    noise_factor,
    power_sum_dbc,
    read_noise,
    sensed_core,
    slope,
    tank_reactance,
    thermal_density,
    with_header,
)
from vcobench.simulate import ROOT, SimulationError, environment, run_deck, temperatures

OFFSET_HZ = 1e6
VCONT = 0.6
VCONT_STEP = 0.05
TAIL_STEP = 20e-6
# tank admittance read this far either side of f0
TANK_SPAN = 0.02
ACTIVE = ("xdut.xpair", "xdut.xtail")
BLOCKS = ACTIVE + ("xdut.xvar", "xdut.xbank", "xdut.xbuf", "xdut.xbias")
# stated vcont noise: 10 kohm at 27 C
VCONT_RESISTOR = 10e3
VCONT_RESISTOR_TEMP = 27.0
# runs side by side, each ngspice on one thread, three at most on the shared machine
WORKERS = 3

CAVEATS = """\
The phase noise below is an estimate from .noise and the tank, because ngspice has no
periodic noise analysis. .noise at the balanced operating point counts the pair at its
small-signal gm all the time (F near 1 + 2.4 gamma instead of 1 + gamma), so the tank term
is about 2 dB pessimistic. It sees no tail noise near twice the oscillation frequency, so
it cannot show the tail filter."""

FIXTURE = """\
.include {root}/benches/vco_fixture.spice

.param vsup={{vdd}}
.param vc={vcont:g}
.param b3=1 b2=0 b1=0 b0=0
Ven enin 0 {{vsup}}
"""

STEADY = """noise steady run {label}
.include {header}
.include {netlist}
.include {root}/spice/vco_core.spice
{fixture}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* extra current sunk from the pair's common source
Iextra xdut.tail 0 dc {extra:g}

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
set numdgt=10
save outp outn tankp tankn
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
let tankd = v(tankp) - v(tankn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
meas tran tank_top max tankd from=20n to=30n
meas tran tank_bottom min tankd from=20n to=30n
let f_hz = 20 / (tstop - tstart)
let amplitude_v = (tank_top - tank_bottom) / 2
print f_hz amplitude_v
.endc
.end
"""

# The noise and tank runs take vcont from 10 kohm and 1 nF of loop filter, and drive the
# tank with a differential test current. KLU breaks .noise, so they ask for the sparse
# solver, and the log is checked for it.
TEST_CURRENT = """.include {header}
.include {netlist}
.include {core}
{fixture}
CLF vcont 0 1n

* differential test current into the tank
Itest tankn tankp dc 0 ac 1

.option sparse
.control
set num_threads=1
set numdgt=10
"""

# the noise run makes the 10 kohm noiseless
NOISE = "noise at the operating point\n" + TEST_CURRENT + """alter rvc noisy=0
op
let tank_offset_v = v(tankp) - v(tankn)
let tail_ma = v(xdut.isense) * 1000
print tank_offset_v tail_ma
noise v(tankp, tankn) itest lin 1 {f0:.10g} {f0:.10g} 1
print all > {folder}/noise_tank.txt
noise v(xdut.isense) itest lin 1 {offset:g} {offset:g} 1
print all > {folder}/noise_tail.txt
alter @itest[acmag] = 0
alter @vvc[acmag] = 1
ac lin 1 {offset:g} {offset:g}
let follow_low = v(xdut.xvar.gatepl) / v(vcont)
let follow_high = v(xdut.xvar.gateph) / v(vcont)
let follow_low_re = real(follow_low)
let follow_low_im = imag(follow_low)
let follow_high_re = real(follow_high)
let follow_high_im = imag(follow_high)
print follow_low_re follow_low_im follow_high_re follow_high_im
.endc
.end
"""

TANK = "tank admittance without the pair and the tail\n" + TEST_CURRENT + """ac lin 3 {f_low:.10g} {f_high:.10g}
let admittance = 1 / (v(tankp) - v(tankn))
let g_mid = real(admittance[1])
let b_low = imag(admittance[0])
let b_high = imag(admittance[2])
print g_mid b_low b_high
.endc
.end
"""


def check_solver(name: str, log: str) -> None:
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise SimulationError(f"{name} did not run on the sparse solver")


def small_signal_log(name: str, text: str) -> str:
    """Log of a run whose operating point must be a true one, on the sparse solver."""
    log = run_deck(text, name, true_op=True)
    check_solver(name, log)
    return log


def deck_files() -> Dict[str, str]:
    return {
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "root": ROOT,
    }


def steady(label: str, vcont: float = VCONT, extra: float = 0.0) -> Tuple[float, float]:
    """(frequency in Hz, differential tank amplitude in V) of one settled run."""
    names = deck_files()
    deck = STEADY.format(
        label=label, extra=extra, fixture=FIXTURE.format(root=ROOT, vcont=vcont), **names
    )
    log = run_deck(deck, f"noise_{label}")
    try:
        frequency = figure(log, "f_hz")
        amplitude = figure(log, "amplitude_v")
    except MeasureError as error:
        raise SimulationError(f"{label}: {error}") from None
    print(f"steady run {label} reads {frequency / 1e9:.6f} GHz, {amplitude:.4f} V", flush=True)
    return frequency, amplitude


def gate_bias_noise() -> Dict[str, float]:
    """Figures of benches/gatenoise.sp, run with the bench's corner and cells."""
    names = deck_files()
    with open(os.path.join(ROOT, "benches", "gatenoise.sp")) as stream:
        deck = with_header(stream.read(), names["header"], names["netlist"], ROOT)
    log = run_deck(deck, "noise_gatenoise")
    check_solver("gatenoise", log)
    figures = {}
    for name in ("f_base_ghz", "k_low_mhz_per_v", "k_high_mhz_per_v", "dv_low_mv",
                 "dv_high_mv", "pn_all_1mhz_dbc"):
        try:
            figures[name] = figure(log, name)
        except MeasureError as error:
            raise SimulationError(f"gatenoise: {error}") from None
    print(
        f"gatenoise deck reads {figures['pn_all_1mhz_dbc']:.2f} dBc/Hz from the gate biases, "
        f"with the gates moved by {figures['dv_low_mv']:.1f} and {figures['dv_high_mv']:.1f} mV",
        flush=True,
    )
    return figures


def write_file(name: str, text: str) -> str:
    path = os.path.join(environment("SIGNOFF_DIR"), name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def main() -> int:
    started = time.monotonic()
    print(CAVEATS, flush=True)
    try:
        folder = environment("SIGNOFF_DIR")
        names = deck_files()

        # steady runs and the gate-bias deck side by side
        with ThreadPoolExecutor(WORKERS) as pool:
            gate_job = pool.submit(gate_bias_noise)
            base_job = pool.submit(steady, "base")
            tail_jobs = [pool.submit(steady, f"tail_{label}", extra=sign * TAIL_STEP)
                         for label, sign in (("down", -1), ("up", 1))]
            vcont_jobs = [pool.submit(steady, f"vcont_{vcont:g}", vcont=vcont)
                          for vcont in (VCONT - VCONT_STEP, VCONT + VCONT_STEP)]
            f0, amplitude = base_job.result()
            (f_tail_low, _), (f_tail_high, _) = [job.result() for job in tail_jobs]
            (f_vcont_low, _), (f_vcont_high, _) = [job.result() for job in vcont_jobs]
            gate = gate_job.result()

        # tank and operating-point noise at f0
        with open(os.path.join(ROOT, "spice", "vco_core.spice")) as stream:
            core = stream.read()
        fixture = FIXTURE.format(root=ROOT, vcont=VCONT)
        noise_deck = NOISE.format(
            core=write_file("noise_core_sensed.spice", sensed_core(core)), fixture=fixture,
            folder=folder, f0=f0, offset=OFFSET_HZ, **names,
        )
        tank_deck = TANK.format(
            core=write_file("noise_core_tank.spice", tables.drop_instances(core, ("XPAIR", "XTAIL"))),
            fixture=fixture, f_low=f0 * (1 - TANK_SPAN), f_high=f0 * (1 + TANK_SPAN), **names,
        )
        for name in ("noise_tank.txt", "noise_tail.txt"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        with ThreadPoolExecutor(2) as pool:
            noise_job = pool.submit(small_signal_log, "noise_op", noise_deck)
            tank_job = pool.submit(small_signal_log, "noise_tank", tank_deck)
            noise_log = noise_job.result()
            tank_log = tank_job.result()

        with open(os.path.join(folder, "noise_tank.txt")) as stream:
            at_tank = read_noise(stream.read(), "noise_tank.txt")
        with open(os.path.join(folder, "noise_tail.txt")) as stream:
            at_tail = read_noise(stream.read(), "noise_tail.txt")
        if any(device.lower() == "rvc" for device in at_tank.devices):
            raise MeasureError("the vcont resistor still makes noise")
        ran_at = temperatures(noise_log)
        if len(ran_at) != 1:
            raise MeasureError(f"noise runs at {sorted(ran_at)} C")
        temp_c = ran_at.pop()

        # tank loss and loaded Q
        g_mid = figure(tank_log, "g_mid")
        if g_mid <= 0:
            raise MeasureError(f"tank conductance {g_mid:.4g} S at f0 is not a loss")
        r_diff = 1 / g_mid
        _, l_diff = tank_reactance(
            f0 * (1 - TANK_SPAN), figure(tank_log, "b_low"),
            f0 * (1 + TANK_SPAN), figure(tank_log, "b_high"),
        )
        # L from the tank alone and f0 from the running oscillator, so that C includes the pair
        omega = 2 * math.pi * f0
        q_loaded = r_diff / (omega * l_diff)
        c_side = 2 / (omega ** 2 * l_diff)

        # noise factor against the thermal noise of Rdiff, because the tank's own devices
        # (the varactor's induced gate noise above all) make more noise than its loss alone
        powers, tank_power = group_power(at_tank.devices, ACTIVE)
        impedance = at_tank.output / at_tank.input
        tank_current = math.sqrt(tank_power) / impedance
        excess = (tank_current / (thermal_density(r_diff, temp_c) / r_diff)) ** 2
        factor = noise_factor(sum(powers.values()), tank_power) * excess
        pn_tank = leeson_dbc(f0, amplitude, r_diff, q_loaded, factor, OFFSET_HZ, temp_c)

        # tail current term
        k_tail = slope(-TAIL_STEP, f_tail_low, TAIL_STEP, f_tail_high)
        tail_density = at_tail.output
        pn_tail = fm_dbc(k_tail, tail_density, OFFSET_HZ)

        # gate bias term, from the gatenoise deck
        pn_gate = gate["pn_all_1mhz_dbc"]

        # vcont, outside the sum
        # vcont, outside the sum, with the share of vcont that the gates follow at the offset
        kvco = slope(VCONT - VCONT_STEP, f_vcont_low, VCONT + VCONT_STEP, f_vcont_high)
        follow = {half: complex(figure(noise_log, f"follow_{half}_re"),
                                figure(noise_log, f"follow_{half}_im")) for half in ("low", "high")}
        k_low, k_high = gate["k_low_mhz_per_v"], gate["k_high_mhz_per_v"]
        kvco_offset = kvco_at_offset(kvco, k_low, k_high, follow["low"], follow["high"])
        vcont_density = thermal_density(VCONT_RESISTOR, VCONT_RESISTOR_TEMP)
        pn_vcont = fm_dbc(kvco_offset, vcont_density, OFFSET_HZ)

        total = power_sum_dbc([pn_tank, pn_gate, pn_tail])
        splits = [(title, reading, group_power(reading.devices, BLOCKS))
                  for title, reading in (("the tank", at_tank), ("the tail current", at_tail))]
        op_figures = {name: figure(noise_log, name) for name in ("tank_offset_v", "tail_ma")}
        if abs(op_figures["tank_offset_v"]) > 1e-3:
            raise MeasureError(f"the operating point is not balanced: {op_figures['tank_offset_v']:.4g} V")
    except (SimulationError, MeasureError, DeckError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # noise split by block
    for title, reading, (blocks, rest) in splits:
        whole = reading.output ** 2
        print(f"noise of {title} at {reading.frequency_hz / 1e6:.6g} MHz, share of power:")
        for group, power in blocks.items():
            print(f"  {group:<14} {power / whole * 100:6.2f} %")
        print(f"  {'coil, fixture':<14} {rest / whole * 100:6.2f} %")
    print(f"operating point: tank offset {op_figures['tank_offset_v'] * 1e3:.3f} mV, "
          f"tail {op_figures['tail_ma']:.4f} mA, {temp_c:g} C")

    print(f"f_ghz = {f0 / 1e9:.6f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"r_diff_ohm = {r_diff:.2f}")
    print(f"l_diff_nh = {l_diff * 1e9:.4f}")
    print(f"c_side_pf = {c_side * 1e12:.4f}")
    print(f"q_loaded = {q_loaded:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"tank_noise_excess = {excess:.3f}")
    print(f"pn_tank_dbc = {pn_tank:.2f}")
    print(f"k_gate_low_mhz_per_v = {gate['k_low_mhz_per_v']:.2f}")
    print(f"k_gate_high_mhz_per_v = {gate['k_high_mhz_per_v']:.2f}")
    print(f"pn_gate_dbc = {pn_gate:.2f}")
    print(f"tail_noise_pa = {tail_density * 1e12:.2f}")
    print(f"k_tail_mhz_per_ma = {k_tail / 1e9:.4f}")
    print(f"pn_tail_dbc = {pn_tail:.2f}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"kvco_mhz_per_v = {abs(kvco) / 1e6:.2f}")
    print(f"gate_follow_low = {abs(follow['low']):.4f}")
    print(f"gate_follow_high = {abs(follow['high']):.4f}")
    print(f"kvco_1mhz_mhz_per_v = {kvco_offset / 1e6:.2f}")
    print(f"vcont_noise_nv = {vcont_density * 1e9:.2f}")
    print(f"pn_vcont_dbc = {pn_vcont:.2f}")
    print(f"the noise bench took {time.monotonic() - started:.0f} s with {WORKERS} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
