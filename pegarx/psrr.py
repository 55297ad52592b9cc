"""Supply rejection with the LO running and RF off."""

import math
import os

from . import spice, tone, wrdata
from .conversion import LO_OPEN_V, code_bits

TONES = (10e6, 50e6, 200e6)
TONE_V = 0.01
STEP = 0.4e-12
SETTLE = 2e-9
WINDOW = 100e-9
SIGNALS = ["v(if_p)", "v(if_n)", "v(vcc)"]


def measure(run, code, step=None):
    folder = run.folder
    step = step or STEP
    params = dict(code_bits(code), vlo=LO_OPEN_V, tstep=step, tstop=SETTLE + WINDOW)
    setup = spice.write_setup(folder, "setup_psrr.spice", run.header, run.netlist, params)
    deck = spice.deck("psrr.sp", folder, "psrr.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": "probes_psrr.spice"})
    with open(os.path.join(folder, "probes_psrr.spice"), "w") as handle:
        handle.write(".control\nsave " + " ".join(SIGNALS) + "\nrun\n"
                     "wrdata psrr_signals.txt " + " ".join(SIGNALS) + "\n.endc\n")

    print(f"psrr: code {code}, step {step * 1e12:g} ps, running", flush=True)
    _, cpu = spice.run(deck)
    time, signals = wrdata.read(os.path.join(folder, "psrr_signals.txt"), SIGNALS)
    differential = signals["v(if_p)"] - signals["v(if_n)"]

    # Supply tone against IF tone, each over whole periods of the 100 ns window
    figures = {}
    for frequency in TONES:
        periods = round(WINDOW * frequency)
        supply = tone.amplitude(time, signals["v(vcc)"], frequency, SETTLE, periods)
        output = tone.amplitude(time, differential, frequency, SETTLE, periods)
        if abs(supply - TONE_V) > 0.05 * TONE_V:
            raise wrdata.DataError(f"supply tone at {frequency:g} Hz is {supply:g} V, not {TONE_V:g} V")
        figures[f"psrr_{frequency / 1e6:g}mhz_db"] = 20 * math.log10(supply / output)
    figures["psrr_db"] = min(figures.values())
    figures["psrr_cpu_s"] = cpu
    return figures
