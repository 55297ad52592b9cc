"""Supply rejection with the LO running and RF off."""

import math
import os

import numpy as np

from . import conversion, spice, tone, wrdata
from .conversion import LO_OPEN_V, code_bits

TONES = (10e6, 50e6, 200e6)
TONE_V = 0.01
WINDOW = 100e-9
SIGNALS = ["v(if_p)", "v(if_n)", "v(vcc)"]

# Largest step and settling, from the comparisons in the design notes (Benches), with the
# tolerance that benches/psrr.sp sets. The transient starts at the temperatures that the LO
# sets, but what the pre-heat leaves (about 10 uV of IF offset at tt sample 1) decays with
# the self-heating time constant, and the window must not see it beside a few uV of response.
STEP = 0.8e-12
SETTLE = 15e-9


def measure(run, code, step=None, tone_v=TONE_V, reltol=None, settle=None):
    """Supply rejection at each tone, and the IF offset, at one trim code.

    With tone_v of zero the run measures what the output holds at the tone
    frequencies without any supply tone, which shows that the window has settled.
    """
    folder = run.folder
    step = step or STEP
    settle = settle or SETTLE
    starts = conversion.initial_temperatures(run)
    params = dict(code_bits(code), vlo=LO_OPEN_V, vtone=tone_v, tstep=step, tstop=settle + WINDOW)
    setup = spice.write_setup(folder, "setup_psrr.spice", run.header, run.netlist, params)
    deck = spice.deck("psrr.sp", folder, "psrr.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": "probes_psrr.spice"})
    with open(os.path.join(folder, "probes_psrr.spice"), "w") as handle:
        handle.writelines(f".ic v({node})={value:.6f}\n" for node, value in sorted(starts.items()))
        if reltol:
            handle.write(f".options reltol={reltol:g}\n")
        handle.write(".control\nsave " + " ".join(SIGNALS) + "\nrun\n"
                     "wrdata psrr_signals.txt " + " ".join(SIGNALS) + "\n.endc\n")

    print(f"psrr: code {code}, tones {tone_v * 1e3:g} mV, window from {settle * 1e9:g} ns, step {step * 1e12:g} ps"
          + (f", reltol {reltol:g}" if reltol else "") + ", running", flush=True)
    _, cpu = spice.run(deck)
    time, signals = wrdata.read(os.path.join(folder, "psrr_signals.txt"), SIGNALS)
    if time[-1] < (settle + WINDOW) * (1 - 1e-9):
        raise wrdata.DataError(f"psrr: transient stopped at {time[-1]:g} s")
    differential = signals["v(if_p)"] - signals["v(if_n)"]
    window = time >= settle

    # Supply tone against IF tone, each over whole periods of the 100 ns window
    figures = {}
    for frequency in TONES:
        periods = round(WINDOW * frequency)
        supply = tone.amplitude(time, signals["v(vcc)"], frequency, settle, periods)
        output = tone.amplitude(time, differential, frequency, settle, periods)
        name = f"{frequency / 1e6:g}mhz"
        figures[f"if_{name}_uv"] = 1e6 * output
        if tone_v == 0:
            figures[f"supply_{name}_uv"] = 1e6 * supply
            continue
        if abs(supply - tone_v) > 0.05 * tone_v:
            raise wrdata.DataError(f"supply tone at {frequency:g} Hz is {supply:g} V, not {tone_v:g} V")
        figures[f"psrr_{name}_db"] = 20 * math.log10(supply / output)
    if tone_v != 0:
        figures["psrr_db"] = min(value for name, value in figures.items() if name.startswith("psrr_"))
    figures["dc_offset_mv"] = 1e3 * np.trapezoid(differential[window], time[window]) / (time[-1] - settle)
    figures["psrr_cpu_s"] = cpu
    return figures
