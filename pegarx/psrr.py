"""Supply rejection with the LO running and RF off."""

import argparse
import math
import os
import re
import sys

import numpy as np

from . import conversion, spice, thermal, tone, wrdata
from .conversion import F_LO, LO_OPEN_V, code_bits

TONES = (10e6, 50e6, 200e6)
TONE_V = 0.01
SIGNALS = ["v(if_p)", "v(if_n)", "v(vcc)"]

# Largest step from the comparison in the design notes (Benches), with the tolerance
# that benches/psrr.sp sets
STEP = 0.8e-12

# The window holds four periods of 50 MHz, 16 of 200 MHz and 4800 of the LO, but only
# 0.8 of the 10 MHz period, so the tones come from one least-squares fit. The fit also
# removes a decay with the npn13G2 self-heating time constant, which is what the
# pre-heated start leaves after its first 5 ns (design notes, Benches).
SETTLE = 5e-9
WINDOW = 80e-9
DRIFT_TAU = thermal.time_constant(4)

# Whole periods of every tone, the bench's method before the fit, kept for the comparison
WHOLE_SETTLE = 15e-9
WHOLE_WINDOW = 100e-9


def fitted(time, signals, start, window=WINDOW):
    """Supply and differential IF phasors at each tone, and the IF's DC level, by the fit."""
    stop = start + window
    _, supply = tone.fit(time, signals["v(vcc)"], TONES, start, stop, F_LO)
    differential = signals["v(if_p)"] - signals["v(if_n)"]
    dc, output = tone.fit(time, differential, TONES, start, stop, F_LO, (DRIFT_TAU,))
    return supply, output, dc


def whole(time, signals, start, window=WHOLE_WINDOW):
    """The same from Fourier terms over whole periods of every tone."""
    differential = signals["v(if_p)"] - signals["v(if_n)"]
    supply, output = {}, {}
    for frequency in TONES:
        periods = round(window * frequency)
        supply[frequency] = tone.phasor(time, signals["v(vcc)"], frequency, start, periods)
        output[frequency] = tone.phasor(time, differential, frequency, start, periods)
    inside = (time >= start) & (time <= start + window)
    dc = np.trapezoid(differential[inside], time[inside]) / (time[inside][-1] - start)
    return supply, output, dc


def figures_from(supply, output, dc, tone_v):
    """Figures of one run. With tone_v of zero, what the IF holds at the tone frequencies."""
    figures = {}
    for frequency in TONES:
        name = f"{frequency / 1e6:g}mhz"
        figures[f"if_{name}_uv"] = 1e6 * abs(output[frequency])
        if tone_v == 0:
            figures[f"supply_{name}_uv"] = 1e6 * abs(supply[frequency])
            continue
        if abs(abs(supply[frequency]) - tone_v) > 0.05 * tone_v:
            raise wrdata.DataError(f"supply tone at {frequency:g} Hz is {abs(supply[frequency]):g} V, "
                                   f"not {tone_v:g} V")
        figures[f"psrr_{name}_db"] = 20 * math.log10(abs(supply[frequency]) / abs(output[frequency]))
    if tone_v != 0:
        figures["psrr_db"] = min(value for name, value in figures.items() if name.startswith("psrr_"))
    figures["dc_offset_mv"] = 1e3 * dc
    return figures


def measure(run, code, step=None, tone_v=TONE_V, reltol=None, settle=None, whole_periods=False):
    """Supply rejection at each tone, and the IF offset, at one trim code.

    With tone_v of zero the run measures what the output holds at the tone
    frequencies without any supply tone, which shows that the window has settled.
    whole_periods runs the longer transient of Fourier terms over whole periods.
    """
    folder = run.folder
    step = step or STEP
    settle = settle or (WHOLE_SETTLE if whole_periods else SETTLE)
    window = WHOLE_WINDOW if whole_periods else WINDOW
    starts = conversion.initial_temperatures(run)
    params = dict(code_bits(code), vlo=LO_OPEN_V, vtone=tone_v, tstep=step, tstop=settle + window)
    setup = spice.write_setup(folder, "setup_psrr.spice", run.header, run.netlist, params)
    deck = spice.deck("psrr.sp", folder, "psrr.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": "probes_psrr.spice"})
    with open(os.path.join(folder, "probes_psrr.spice"), "w") as handle:
        handle.writelines(f".ic v({node})={value:.6f}\n" for node, value in sorted(starts.items()))
        if reltol:
            handle.write(f".options reltol={reltol:g}\n")
        handle.write(".control\nsave " + " ".join(SIGNALS) + "\nrun\n"
                     "wrdata psrr_signals.txt " + " ".join(SIGNALS) + "\n.endc\n")

    method = "Fourier terms over whole periods" if whole_periods else "one fit"
    print(f"psrr: code {code}, tones {tone_v * 1e3:g} mV, window {window * 1e9:g} ns from {settle * 1e9:g} ns, "
          f"{method}, step {step * 1e12:g} ps" + (f", reltol {reltol:g}" if reltol else "") + ", running",
          flush=True)
    _, cpu = spice.run(deck)
    time, signals = wrdata.read(os.path.join(folder, "psrr_signals.txt"), SIGNALS)
    if time[-1] < (settle + window) * (1 - 1e-9):
        raise wrdata.DataError(f"psrr: transient stopped at {time[-1]:g} s")
    measured = whole(time, signals, settle) if whole_periods else fitted(time, signals, settle)
    figures = figures_from(*measured, tone_v)
    figures["psrr_cpu_s"] = cpu
    return figures


def points(run):
    """Every corner and sample folder of a psrr run, as (name, folder)."""
    base = os.path.join(run, "spec", "psrr")
    if not os.path.isdir(base):
        raise wrdata.DataError(f"{base} is missing")
    names = sorted(os.listdir(base), key=lambda name: [int(part) if part.isdigit() else part
                                                        for part in re.split(r"(\d+)", name)])
    if not names:
        raise wrdata.DataError(f"{base} holds no run")
    return [(name, os.path.join(base, name)) for name in names]


def record(folder):
    time, signals = wrdata.read(os.path.join(folder, "psrr_signals.txt"), SIGNALS)
    if time[-1] < (WHOLE_SETTLE + WHOLE_WINDOW) * (1 - 1e-9):
        raise wrdata.DataError(f"{folder}: the record stops at {time[-1]:g} s, short of the whole-period window")
    return time, signals


# Bounds of the comparison. Below about 1 uV of IF amplitude (80 dB) the whole-period
# figure itself moves by more than 0.5 dB with the quadrature, so there the two must
# agree within 1 uV instead.
AGREE_DB = 0.5
AGREE_UV = 1.0
SETTLED_DB = 20


def agrees(whole_uv, fit_uv):
    """True where the fit's IF amplitude lies within AGREE_DB or AGREE_UV of the whole-period one."""
    return abs(20 * math.log10(fit_uv / whole_uv)) <= AGREE_DB or abs(fit_uv - whole_uv) <= AGREE_UV


def compare(run, off=None, window=WINDOW):
    """Print the fit against the whole-period figures of one long run, and what a run with
    the tones off holds against the response, by the fit. Returns the count of misses."""
    misses = 0
    largest, least = (0.0, ""), (math.inf, "")
    print(f"psrr compare: fit over {window * 1e9:g} ns from {SETTLE * 1e9:g} ns against whole periods over "
          f"{WHOLE_WINDOW * 1e9:g} ns from {WHOLE_SETTLE * 1e9:g} ns, in {run}", flush=True)
    print(f"{'point':14} {'tone':>8} {'whole (dB)':>11} {'fit (dB)':>9} {'diff (dB)':>10} {'whole (uV)':>11} "
          f"{'fit (uV)':>9}  offset whole / fit (mV)")
    responses = {}
    for name, folder in points(run):
        time, signals = record(folder)
        reference = figures_from(*whole(time, signals, WHOLE_SETTLE), TONE_V)
        short = figures_from(*fitted(time, signals, SETTLE, window), TONE_V)
        responses[name] = short
        for frequency in TONES:
            tag = f"{frequency / 1e6:g}mhz"
            whole_uv, fit_uv = reference[f"if_{tag}_uv"], short[f"if_{tag}_uv"]
            good = agrees(whole_uv, fit_uv)
            misses += not good
            difference = short[f"psrr_{tag}_db"] - reference[f"psrr_{tag}_db"]
            if abs(difference) > abs(largest[0]):
                largest = (difference, f"{name}, {frequency / 1e6:g} MHz")
            print(f"{name:14} {frequency / 1e6:4g} MHz {reference[f'psrr_{tag}_db']:11.2f} "
                  f"{short[f'psrr_{tag}_db']:9.2f} {short[f'psrr_{tag}_db'] - reference[f'psrr_{tag}_db']:+10.2f} "
                  f"{whole_uv:11.2f} {fit_uv:9.2f}  {reference['dc_offset_mv']:+.3f} / {short['dc_offset_mv']:+.3f}"
                  + ("" if good else "  apart"), flush=True)
    if off:
        print(f"psrr compare: IF with the tones off, in {off}, against the response, by the fit")
        for name, folder in points(off):
            if name not in responses:
                raise wrdata.DataError(f"{name} of {off} has no run with the tones on in {run}")
            time, signals = wrdata.read(os.path.join(folder, "psrr_signals.txt"), SIGNALS)
            residual = figures_from(*fitted(time, signals, SETTLE, window), 0)
            for frequency in TONES:
                key = f"if_{frequency / 1e6:g}mhz_uv"
                below = 20 * math.log10(responses[name][key] / residual[key])
                misses += below < SETTLED_DB
                if below < least[0]:
                    least = (below, f"{name}, {frequency / 1e6:g} MHz")
                print(f"{name:14} {frequency / 1e6:4g} MHz  response {responses[name][key]:8.3f} uV  "
                      f"tones off {residual[key]:8.3f} uV  {below:6.1f} dB below"
                      + ("" if below >= SETTLED_DB else "  not settled"), flush=True)
    print(f"psrr compare: largest difference {largest[0]:+.2f} dB ({largest[1]})"
          + (f", least settling margin {least[0]:.1f} dB ({least[1]})" if off else ""))
    print(f"psrr compare: {misses} figures out of bounds ({AGREE_DB:g} dB or {AGREE_UV:g} uV from the "
          f"whole-period figure, {SETTLED_DB:g} dB below the response with the tones off)")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the fit with Fourier terms over whole periods")
    parser.add_argument("run", help="signoff sim folder of the psrr bench with whole periods and the tones on")
    parser.add_argument("--off", help="signoff sim folder of the psrr bench with the tones off")
    parser.add_argument("--window", type=float, default=WINDOW * 1e9,
                        help="fit window in ns, to hold other windows against whole periods")
    options = parser.parse_args(argv)
    try:
        return 1 if compare(options.run, options.off, options.window * 1e-9) else 0
    except (ValueError, OSError) as error:
        print(f"psrr compare: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
