"""Efficiency, input resistance, cycle count and zero-current residual of the converter, from ngspice raw files."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import raw


class MeasureError(ValueError):
    """The waveforms do not hold what the measurement needs."""


# WAVEFORM HELPERS

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def integral(time, signal, start, stop):
    """Trapezoidal integral of the signal from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def mean(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def vector(waves, name):
    try:
        found = waves[name.lower()]
    except KeyError:
        raise MeasureError(f"the raw file has no vector {name} (it has {', '.join(sorted(waves))})") from None
    if not np.all(np.isfinite(found)):
        raise MeasureError(f"the vector {name} holds a value that is not finite")
    return found


def clock_edges(waves, name):
    time, clock = vector(waves, "time"), vector(waves, name)
    swing = clock.max() - clock.min()
    if swing < 0.3:
        raise MeasureError(f"{name} swings by {swing:.3g} V only, so it never clocked")
    return crossings(time, clock, clock.min() + swing / 2)


# PRESETS
# A failed operating point falls back to a transient one that drops the .ic presets, and the run then goes on
# from the wrong storage voltage without an error, so every converter run is checked at its first point.

def check_presets(waves, vin, vout, tolerance=0.01):
    for name, expected in (("v(vinr)", vin), ("v(vout)", vout)):
        start = float(vector(waves, name)[0])
        if abs(start - expected) > tolerance * abs(expected):
            raise MeasureError(f"{name} starts at {start:.4g} V, not at its preset {expected:.4g} V, so the operating point failed")


# EFFICIENCY WINDOW

def settled_window(edges, reservoir_energy, available_power, tolerance):
    """The first and last edge of the longest run of whole cycles that ends the record and in which the
    reservoir's stored energy changes, cycle by cycle, by no more than tolerance times the available energy."""
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges, so there is no whole cycle")
    change = np.abs(np.diff(reservoir_energy))
    allowed = tolerance * available_power * np.diff(edges)
    first = len(change)
    while first > 0 and change[first - 1] <= allowed[first - 1]:
        first -= 1
    return first, len(edges) - 1


def efficiency(waves, vin, source_ohm, reservoir_farad, tolerance=0.01, least_cycles=20, clock="v(xdut.clk)"):
    """Energy into the storage capacitor, less the energy drawn from VDRV, over the available energy of the window."""
    time = vector(waves, "time")
    edges = clock_edges(waves, clock)
    available = vin ** 2 / source_ohm
    reservoir = 0.5 * reservoir_farad * np.interp(edges, time, vector(waves, "v(vinr)")) ** 2
    first, last = settled_window(edges, reservoir, available, tolerance)
    if last - first < least_cycles:
        raise MeasureError(f"the reservoir settled for only {last - first} whole cycles, fewer than {least_cycles}")
    start, stop = edges[first], edges[last]
    stored = integral(time, vector(waves, "v(vout)") * vector(waves, "i(vcap)"), start, stop)
    drive = -integral(time, vector(waves, "v(vdrv)") * vector(waves, "i(vdrv)"), start, stop)
    return {
        "eff_pct": 100 * (stored - drive) / (available * (stop - start)),
        "window_cycles": last - first,
        "window_start_us": start * 1e6,
        "drive_pj_per_cycle": drive / (last - first) * 1e12,
    }, (start, stop)


def input_resistance(waves, start, stop):
    time = vector(waves, "time")
    current = mean(time, vector(waves, "i(vmeas_in)"), start, stop)
    if current <= 0:
        raise MeasureError(f"the mean input current is {current:.4g} A, so the converter draws nothing")
    return mean(time, vector(waves, "v(vin)"), start, stop) / current


def control_power(waves, start, stop):
    """Mean power from VDDA and VDDD, in uW."""
    time = vector(waves, "time")
    power = -(vector(waves, "v(vdda)") * vector(waves, "i(vdda)") + vector(waves, "v(vddd)") * vector(waves, "i(vddd)"))
    return mean(time, power, start, stop) * 1e6


# CYCLES AND DIODES

def charge_cycles(waves, most=100, clock="v(xdut.clk)"):
    """Clock periods, of the first `most`, in which an on phase is followed by an off phase that zc ends."""
    time = vector(waves, "time")
    edges = clock_edges(waves, clock)[: most + 1]
    # Logic levels are read at half the logic rail, because ZCD overshoots VDDD by up to 0.2 V at its edge and
    # a level at half its own peak then falls after the ph_off edge that it causes.
    rail = vector(waves, "v(vddd)").mean() if "v(vddd)" in waves else None
    level = lambda name: rail / 2 if rail is not None else vector(waves, name).max() / 2
    on_rise = crossings(time, vector(waves, "v(xdut.ph_on)"), level("v(xdut.ph_on)"))
    on_fall = crossings(time, vector(waves, "v(xdut.ph_on)"), level("v(xdut.ph_on)"), rising=False)
    off_rise = crossings(time, vector(waves, "v(xdut.ph_off)"), level("v(xdut.ph_off)"))
    off_fall = crossings(time, vector(waves, "v(xdut.ph_off)"), level("v(xdut.ph_off)"), rising=False)
    trips = crossings(time, vector(waves, "v(xdut.zcd)"), level("v(xdut.zcd)"))
    good = 0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = lambda times, after=begin: times[(times >= after) & (times < end)]
        rises = inside(on_rise)
        if len(rises) != 1:
            continue
        falls = inside(on_fall, rises[0])
        offs = inside(off_rise, rises[0])
        if len(falls) != 1 or len(offs) != 1 or offs[0] < falls[0] - 2e-9:
            continue
        ends = inside(off_fall, offs[0])
        zero = inside(trips, offs[0])
        good += len(ends) == 1 and len(zero) == 1 and zero[0] <= ends[0]
    return good, len(edges) - 1


def diode_times(waves, threshold=0.3, clock="v(xdut.clk)"):
    """Nanoseconds per clock period with LX1 below -threshold or LX2 above VOUT + threshold."""
    time = vector(waves, "time")
    edges = clock_edges(waves, clock)
    conducting = ((vector(waves, "v(lx1)") < -threshold) | (vector(waves, "v(lx2)") > vector(waves, "v(vout)") + threshold)).astype(float)
    return [integral(time, conducting, begin, end) * 1e9 for begin, end in zip(edges[:-1], edges[1:])]


# ZERO-CURRENT RESIDUAL

def residuals(waves, gate="v(xdut.s2g)", current="i(vl)"):
    """Inductor current at each turn-off of S2, as a percentage of the peak current since the last turn-off."""
    time, inductor, drive = vector(waves, "time"), vector(waves, current), vector(waves, gate)
    if drive.max() < 0.5:
        raise MeasureError(f"{gate} never rises, so S2 never turned on")
    offs = crossings(time, drive, drive.max() / 2, rising=False)
    found, begin = [], time[0]
    for moment in offs:
        span = (time >= begin) & (time <= moment)
        peak = inductor[span].max() if span.any() else 0.0
        if peak > 1e-5:
            found.append(100 * float(np.interp(moment, time, inductor)) / peak)
        begin = moment
    if not found:
        raise MeasureError("no turn-off of S2 followed an inductor current")
    return found


# SETTINGS AGAINST A REFERENCE RUN

def period_energies(waves, clock="v(xdut.clk)"):
    """Energy into the storage capacitor in each whole clock period, in J."""
    time = vector(waves, "time")
    edges = clock_edges(waves, clock)
    power = vector(waves, "v(vout)") * vector(waves, "i(vcap)")
    return [integral(time, power, begin, end) for begin, end in zip(edges[:-1], edges[1:])]


def compare_runs(reference, candidate):
    """Worst period-by-period departure of a candidate run from a reference run of the same deck."""
    energy = [period_energies(one) for one in (reference, candidate)]
    residual = [residuals(one) for one in (reference, candidate)]
    periods = min(len(one) for one in energy)
    turnoffs = min(len(one) for one in residual)
    if periods == 0 or turnoffs == 0:
        raise MeasureError("the runs share no whole period or no turn-off of S2")
    ratio = [abs(new / old - 1) for old, new in zip(energy[0][:periods], energy[1][:periods])]
    shift = [abs(new - old) for old, new in zip(residual[0][:turnoffs], residual[1][:turnoffs])]
    cycles = [charge_cycles(one, len(clock_edges(one, "v(xdut.clk)"))) for one in (reference, candidate)]
    return {
        "energy_dev_pct": 100 * max(ratio),
        "residual_dev_pp": max(shift),
        "periods_ref": len(energy[0]),
        "periods_new": len(energy[1]),
        "cycles_ref": cycles[0][0],
        "cycles_new": cycles[1][0],
    }


# COMMAND

def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.lower().endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m merrin.converter")
    parser.add_argument("measure", choices=["efficiency", "drift", "residual", "compare"])
    parser.add_argument("raw", nargs="+", help="raw files, relative to $SIGNOFF_DIR where it is set")
    parser.add_argument("--vin", type=float, help="half the Thevenin voltage of the rectifier")
    parser.add_argument("--rs", type=_number, help="the rectifier's source resistance")
    parser.add_argument("--vout", type=float, help="the storage capacitor's preset voltage, checked at the first point")
    parser.add_argument("--reservoir", type=_number, default=10e-9)
    parser.add_argument("--cycles", type=int, default=100, help="periods counted for the cycle figure")
    parser.add_argument("--skip", type=int, default=0, help="turn-offs of S2 left out at the start of a residual run")
    parser.add_argument("--least-cycles", type=int, default=20, help="settled whole cycles that an efficiency window must hold")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = [raw.read(folder / name) for name in args.raw]
        for line in _measure(args, waves):
            print(line)
    except (raw.RawError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def _measure(args, waves):
    vout = args.vout if args.vout is not None else os.environ.get("SIGNOFF_VOUT")
    if args.vin is None or vout is None:
        raise MeasureError("--vin and --vout (or SIGNOFF_VOUT) are needed")
    for one in waves:
        check_presets(one, args.vin, float(vout))
    if args.measure == "compare":
        if len(waves) != 2:
            raise MeasureError("compare takes two raw files: the reference run, then the candidate")
        return [f"{name} = {value:.6g}" for name, value in compare_runs(*waves).items()]
    if args.measure == "residual":
        found = residuals(waves[0])
        if len(found) <= args.skip:
            raise MeasureError(f"{len(found)} turn-offs of S2, none left after the first {args.skip}")
        return [f"residual_pct = {value:.6g}" for value in found[args.skip:]]
    if args.rs is None:
        raise MeasureError("--rs is needed")
    if args.measure == "drift":
        if len(waves) != 2:
            raise MeasureError("drift takes two raw files: the run's own condition, then 27 C and 3.3 V")
        values = []
        for one in waves:
            edges = clock_edges(one, "v(xdut.clk)")
            # The first two periods start the converter and are left out.
            if len(edges) < 7:
                raise MeasureError(f"only {len(edges)} clock edges in a drift run, fewer than the 7 of five settled periods")
            values.append(input_resistance(one, edges[2], edges[-1]))
        return [f"rin_own_ohm = {values[0]:.6g}", f"rin_ref_ohm = {values[1]:.6g}", f"drift_pct = {100 * (values[0] / values[1] - 1):.6g}"]
    one = waves[0]
    figures, (start, stop) = efficiency(one, args.vin, args.rs, args.reservoir, least_cycles=args.least_cycles)
    good, periods = charge_cycles(one, args.cycles)
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"rin_ohm = {input_resistance(one, start, stop):.6g}", f"ctrl_uw = {control_power(one, start, stop):.6g}",
              f"cycles = {good}", f"periods = {periods}"]
    lines += [f"diode_ns = {value:.4g}" for value in diode_times(one)]
    return lines


if __name__ == "__main__":
    sys.exit(main())
