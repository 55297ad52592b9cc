"""Block runs that set the receiver model's parameters."""

import math
import os
import re

import numpy as np

from . import compression, conversion, lna, model, sparams, spice, tone, wrdata
from .conversion import F_RF, code_bits

F_IMAGE = 2 * conversion.F_LO - F_RF

# Available power at the mixer input, from small signal to past its 1 dB point.
# The mixer's bias does not follow the trim code.
MIXER_LEVELS_DBM = (-25, -8, -4, -1, 2, 5)
MIXER_CODE = 8

# LNA runs have no LO. Past compression the power into the mixer creeps up for
# several ns as the stages' bias and temperature move, so the window of 60 RF
# periods opens after 3 ns, where it reads about 0.1 dB low at -19 dBm (design
# notes, Model).
LNA_LEVELS_DBM = (-40, -23, -21, -19, -17, -15, -13)
LNA_SETTLE = 3e-9
LNA_PERIODS = 60

LO_SIGNALS = ["v(xdut.lo_p)", "v(xdut.lo_n)"]
PORT_SIGNALS = ["v(rf_in)", "v(rf_drive)"]

# Held LO phases of the mixer noise estimate, in radians from the crossing to the peak
NOISE_PHASES = (0, 0.02, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.11, 0.13, 0.16, 0.2, 0.27, 0.35, 0.6, 1.0, 1.5708)
K_T0 = 1.380649e-23 * 290

# Mixer devices ahead of the switches, and the bias block
FRONT = tuple(f"xmix.{name}." for name in ("xq1", "xqref", "xrdeg", "xrdeg2", "xredc", "xrref", "xrb", "xrbref",
                                           "xcs", "xcb", "xcedc", "xlsh", "xlchoke"))
BIAS = ("xbias.",)


def lna_sparams(run):
    """S21 and S22 of the LNA at the RF and image frequencies, for every code."""
    tag = "model_lna_sp"
    lna.sweep(run, "lna_sparams.sp", tag, sparams.NAMES, {"lscale": 1},
              analysis=f"sp lin 3 {F_IMAGE:g} {F_RF:g}")
    found = {}
    for code in range(16):
        _, s = sparams.read(os.path.join(run.folder, f"{tag}_code{code}.txt"), F_IMAGE, F_RF, 3)
        found[code] = {"s21": s[-1, 1, 0], "s22": s[-1, 1, 1], "s21_image": s[0, 1, 0]}
    return found


def mixer_curve(run):
    """Mixer and buffer from a 50 ohm source at each level: input reflection, gain from
    the available power (dB), and gain from the power that the mixer takes (dB)."""
    curve = []
    for level in MIXER_LEVELS_DBM:
        drive = compression.open_circuit_v(level)
        result = conversion.simulate(run, MIXER_CODE, f"mixer{level:+d}dbm", rf_open_v=drive,
                                     template="model_mixer.sp", keep=PORT_SIGNALS + LO_SIGNALS)
        time, waves = result["waveforms"]
        start = result["settle"]
        periods = round(F_RF * conversion.WINDOW)
        voltage = tone.phasor(time, waves["v(rf_in)"], F_RF, start, periods)
        source = tone.phasor(time, waves["v(rf_drive)"], F_RF, start, periods)
        gamma = model.reflection(voltage, source)
        taken_db = model.db10(1 - abs(gamma) ** 2)
        window = time >= start
        lo_peak = float(np.max(waves["v(xdut.lo_p)"][window] - waves["v(xdut.lo_n)"][window]))
        point = {"level_dbm": level, "gamma": gamma, "gain_db": result["gain_db"],
                 "taken_dbm": level + taken_db, "gain_taken_db": result["gain_db"] - taken_db,
                 "conv": result["if_amplitude_v"] / drive, "lo_peak_v": lo_peak}
        print(f"model: mixer at {level:+d} dBm, gain {point['gain_db']:.2f} dB, input reflection "
              f"{abs(gamma):.3f} at {math.degrees(np.angle(gamma)):+.0f} deg, LO {lo_peak:.3f} V peak",
              flush=True)
        curve.append(point)
    return curve


def mixer_noise(run, small_signal):
    """Double-sideband noise figure estimate of the mixer and buffer, in dB.

    The deck prints every contribution of one .noise at 60.5 GHz at the LO peak and of
    one at 500 MHz at each held LO phase (its header gives the method).
    """
    folder = run.folder
    params = dict(code_bits(MIXER_CODE), lo_half=small_signal["lo_peak_v"] / 2, tcircuit=run.temp)
    setup = spice.write_setup(folder, "setup_model_mixer_noise.spice", run.header, run.netlist, params)
    deck = spice.deck("model_mixer_noise.sp", folder, "model_mixer_noise.sp",
                      {"setup.spice": os.path.basename(setup)})
    print("model: mixer noise at 17 LO phases, running", flush=True)
    text, cpu = spice.run(deck)
    analyses = noise_prints(text)
    phases = [phase for phase, _ in analyses]
    if len(phases) != 1 + len(NOISE_PHASES) or not np.allclose(phases, [-1, *NOISE_PHASES]):
        raise wrdata.DataError(f"model_mixer_noise: {len(analyses)} noise analyses printed, or out of order")

    # RF front end at the LO peak, over the source alone
    _, rf = analyses[0]
    f_rf = 1 + (part(rf, FRONT) + part(rf, BIAS)) / rf["onoise_rsource"] ** 2

    # IF noise at each phase less the front end, bias and source, over the source's own
    n_source = 2 * small_signal["conv"] ** 2 * 4 * K_T0 * 50
    n_if = [(each["onoise_spectrum"] ** 2 - part(each, FRONT) - part(each, BIAS) - each["onoise_rsource"] ** 2)
            / n_source for _, each in analyses[1:]]
    n_if_avg = np.trapezoid(n_if, NOISE_PHASES) / NOISE_PHASES[-1]
    nf_dsb = model.db10(f_rf * math.pi ** 2 / 8 + n_if_avg)
    print(f"model: mixer F_RF {model.db10(f_rf):.2f} dB, IF noise {n_if_avg:.2f} of the source, "
          f"{nf_dsb:.2f} dB double sideband, {cpu:.0f} s CPU", flush=True)
    return nf_dsb


def noise_prints(text):
    """Each analysis's phase and {vector: value}, from the deck's echo and print all."""
    analyses = []
    for line in text.splitlines():
        found = re.match(r"^(\S+)\s*=\s*(\S+)\s*$", line)
        if not found:
            continue
        name, value = found.groups()
        if name == "noise_phase":
            analyses.append((float(value), {}))
        elif analyses and name.startswith("onoise_"):
            try:
                analyses[-1][1][name] = float(value)
            except ValueError as error:
                raise wrdata.DataError(f"model_mixer_noise: unread line {line!r}") from error
    for phase, vectors in analyses:
        if "onoise_spectrum" not in vectors or "onoise_rsource" not in vectors:
            raise wrdata.DataError(f"model_mixer_noise: no total or source noise at phase {phase}")
    return analyses


def part(vectors, prefixes):
    """Sum of the squared contributions of the devices under the given paths.

    ngspice prints each device's whole noise and then its sources under the device's
    name and a suffix (qnpn13g2 and qnpn13g2_ib), so only the whole is summed.
    """
    devices = [name for name in vectors if "." in name and name.split(".", 1)[1].startswith(prefixes)]
    whole = [name for name in devices
             if not any(name != other and name.startswith(other + "_") for other in devices)]
    return sum(vectors[name] ** 2 for name in whole)


def lna_curve(run, code):
    """LNA gain at each input level, from the available power to the power that the
    mixer takes with its LO at rest, in dB."""
    folder = run.folder
    signals = ["v(xdut.rf_mix)", "i(v.xdut.vprobe)"]
    window = LNA_PERIODS / F_RF
    gains = []
    for level in LNA_LEVELS_DBM:
        tag = f"lna{level:+d}dbm"
        drive = compression.open_circuit_v(level)
        params = dict(code_bits(code), vrf=drive, tstep=conversion.STEP, tstop=LNA_SETTLE + window)
        deck = conversion.write_deck(run, tag, params, None, None,
                                     [".control", "save " + " ".join(signals), "run",
                                      f"wrdata {tag}.txt " + " ".join(signals), ".endc"], "model_lna.sp")
        _, cpu = spice.run(deck)
        time, waves = wrdata.read(os.path.join(folder, f"{tag}.txt"), signals)
        if time[-1] < (LNA_SETTLE + window) * (1 - 1e-9):
            raise wrdata.DataError(f"{tag}: transient stopped at {time[-1]:g} s")
        voltage = tone.phasor(time, waves[signals[0]], F_RF, LNA_SETTLE, LNA_PERIODS)
        current = tone.phasor(time, waves[signals[1]], F_RF, LNA_SETTLE, LNA_PERIODS)
        taken = 0.5 * (voltage * np.conj(current)).real
        if taken <= 0:
            raise wrdata.DataError(f"{tag}: the mixer takes no power ({taken:g} W)")
        gains.append(model.db10(taken / (drive ** 2 / (8 * 50))))
        print(f"model: LNA at {level:+d} dBm, code {code}, gain into the mixer {gains[-1]:.2f} dB, "
              f"{cpu:.0f} s CPU", flush=True)
    return gains
