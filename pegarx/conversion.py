"""Conversion transient of the whole receiver."""

import math
import os

import numpy as np

from . import netlist, spice, thermal, tone, wrdata

F_RF = 60.5e9
F_LO = 60e9
F_IF = 0.5e9

# Band points, each with the LO one IF below the RF
BAND = (57.5e9, 60.5e9, 63.5e9)

# -40 dBm and 0 dBm available from 50 ohm, as open-circuit peak volts
RF_OPEN_V = math.sqrt(8 * 50 * 1e-7)
LO_OPEN_V = math.sqrt(8 * 50 * 1e-3)

# Largest step and settling, from the comparisons in the design notes (Benches)
STEP = 0.5e-12
SETTLE = 1e-9
WINDOW = 1 / F_IF

# The first run starts the LO from the operating point and measures how each npn13G2's
# temperature moves, so that later runs start at the temperatures that the LO sets. It
# runs without RF, whose IF tone would ripple the temperatures over the fit.
PREHEAT = 3e-9
PREHEAT_FIT = 1e-9

SIGNALS = ["v(if_p)", "v(if_n)", "i(vsup)", "v(temp_sense)", "v(vcc)"]
TEMPLATE = "conversion.sp"

# Settling of every run of this bench process, which a comparison run may change
settings = {"settle": SETTLE, "preheat": True}

# Runs already made in this bench process, by code, temperature and supply
_results = {}
_starts = {}


def code_bits(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return {f"b{bit}": (int(code) >> bit) & 1 for bit in range(4)}


def bench_text(run, template=TEMPLATE):
    with open(os.path.join(spice.ROOT, "benches", template)) as handle:
        return run.netlist_text() + handle.read()


def write_deck(run, tag, params, temp, vdd, probe_lines, template=TEMPLATE):
    setup = spice.write_setup(run.folder, f"setup_{tag}.spice", run.header, run.netlist, params, temp, vdd)
    probes = f"probes_{tag}.spice"
    deck = spice.deck(template, run.folder, f"{os.path.splitext(template)[0]}_{tag}.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": probes})
    with open(os.path.join(run.folder, probes), "w") as handle:
        handle.write("\n".join(probe_lines) + "\n")
    return deck


def conditions(run, temp, vdd):
    """The temperature and supply that a run with these overrides simulates."""
    return (run.temp if temp is None else temp, run.vdd if vdd is None else vdd)


def initial_temperatures(run, temp=None, vdd=None, template=TEMPLATE):
    """Temperatures that the LO sets in each npn13G2, as .ic values for later runs.

    The LO runs at 60 GHz. Runs with the LO elsewhere in the band start from the same
    temperatures (design notes, Benches).
    """
    key = (*conditions(run, temp, vdd), template)
    if not settings["preheat"]:
        return {}
    if key in _starts:
        return _starts[key]
    tag = f"preheat_{key[0]:g}c_{key[1]:g}v"
    if template != TEMPLATE:
        tag += "_" + os.path.splitext(template)[0]
    params = dict(code_bits(8), vrf=0, vlo=LO_OPEN_V, frf=F_RF, flo=F_LO, tstep=STEP, tstop=PREHEAT)
    devices = netlist.thermal_nodes(bench_text(run, template), "xdut")
    names = [f"v({node})" for node, _ in devices]
    deck = write_deck(run, tag, params, temp, vdd,
                      [".control", "save " + " ".join(names), "run",
                       f"wrdata thermal_{tag}.txt " + " ".join(names), ".endc"], template)
    print(f"conversion: {tag}, LO start from the operating point, running", flush=True)
    _, cpu = spice.run(deck)
    time, rises = wrdata.read(os.path.join(run.folder, f"thermal_{tag}.txt"), names)
    if time[-1] < PREHEAT * (1 - 1e-9):
        raise wrdata.DataError(f"{tag}: transient stopped at {time[-1]:g} s")
    starts = thermal.initial_conditions(time, {node: rises[f"v({node})"] for node, _ in devices},
                                        devices, PREHEAT_FIT)
    moved = ", ".join(f"{node} {starts[node] - rises[f'v({node})'][0]:+.2f} K" for node in sorted(starts))
    print(f"conversion: {tag}, {len(starts)} of {len(devices)} npn13G2 start warm ({moved}), "
          f"{cpu:.0f} s CPU", flush=True)
    _starts[key] = starts
    return starts


def if_periods(f_rf, f_lo):
    """Whole IF periods in the window. Every RF and LO product must also repeat in it."""
    f_if = abs(f_rf - f_lo)
    for frequency in (f_rf, f_lo, f_if):
        cycles = frequency * WINDOW
        if f_if <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"RF {f_rf:g} Hz and LO {f_lo:g} Hz do not repeat in the {WINDOW:g} s window")
    return f_if, round(f_if * WINDOW)


def simulate(run, code, tag, temp=None, vdd=None, rf_open_v=RF_OPEN_V, template=TEMPLATE, keep=(),
             f_rf=F_RF, f_lo=F_LO):
    """Run the conversion transient at one code and return its figures.

    temp and vdd override the corner's own. template is the deck under benches/,
    the whole receiver or a part of it that takes the same sources. keep names
    more signals whose waveforms the result holds. f_rf and f_lo must both repeat
    in the window. A run that this bench has already made with the same deck,
    code, temperature, supply, drive and frequencies is not made again.
    """
    key = (code, *conditions(run, temp, vdd), rf_open_v, template, f_rf, f_lo)
    if key in _results:
        print(f"conversion: {tag}, code {code}, same run as {_results[key]['tag']}", flush=True)
        return _results[key]
    f_if, periods = if_periods(f_rf, f_lo)
    starts = initial_temperatures(run, temp, vdd, template)
    folder = run.folder
    settle = settings["settle"]
    params = dict(code_bits(code), vrf=rf_open_v, vlo=LO_OPEN_V, frf=f_rf, flo=f_lo, tstep=STEP,
                  tstop=settle + WINDOW)

    # List every npn13G2's collector and emitter for the VCE scan
    pairs = netlist.devices(bench_text(run, template), "xdut")
    nodes = sorted({node for _, c, e in pairs for node in (c, e) if node != "0"})
    lines = [f".ic v({node})={value:.6f}" for node, value in sorted(starts.items())]
    signals_saved = SIGNALS + [name for name in keep if name not in SIGNALS]
    lines += [".control", "save " + " ".join(signals_saved + [f"v({node})" for node in nodes]), "run",
              f"wrdata signals_{tag}.txt " + " ".join(signals_saved)]
    lines += [f"wrdata vce_{tag}.txt " + " ".join(f"v({node})" for node in nodes), ".endc"]
    deck = write_deck(run, tag, params, temp, vdd, lines, template)

    print(f"conversion: {tag}, code {code}, running", flush=True)
    _, cpu = spice.run(deck)
    time, signals = wrdata.read(os.path.join(folder, f"signals_{tag}.txt"), signals_saved)
    if time[-1] < (settle + WINDOW) * (1 - 1e-9):
        raise wrdata.DataError(f"{tag}: transient stopped at {time[-1]:g} s")

    # IF tone over whole IF periods after settling
    differential = signals["v(if_p)"] - signals["v(if_n)"]
    if_amplitude = tone.amplitude(time, differential, f_if, settle, periods)
    gain_db = 20 * math.log10(if_amplitude / rf_open_v) + 10 * math.log10(2)
    window = time >= settle
    span = time[-1] - settle
    result = {
        "tag": tag,
        "code": code,
        "f_rf": f_rf,
        "gain_db": gain_db,
        "if_amplitude_v": if_amplitude,
        "offset_mv": 1e3 * np.trapezoid(differential[window], time[window]) / span,
        "lo_leak_mv": 1e3 * tone.amplitude(time, differential, f_lo, settle, round(f_lo * WINDOW)),
        "supply_ma": -1e3 * np.trapezoid(signals["i(vsup)"][window], time[window]) / span,
        "temp_c": float(np.mean(signals["v(temp_sense)"])),
        "vcc_v": float(np.mean(signals["v(vcc)"])),
        "cpu_s": cpu,
        "settle": settle,
        "waveforms": (time, {name: signals[name] for name in keep}),
    }

    # Largest VCE of every npn13G2 over the whole transient
    scan_time, voltages = wrdata.read(os.path.join(folder, f"vce_{tag}.txt"),
                                      [f"v({node})" for node in nodes])
    if len(scan_time) != len(time):
        raise wrdata.DataError(f"{tag}: VCE scan and signals differ in length")
    worst_device, worst_vce = None, -math.inf
    for path, collector, emitter in pairs:
        vc = voltages[f"v({collector})"] if collector != "0" else 0.0
        ve = voltages[f"v({emitter})"] if emitter != "0" else 0.0
        peak = float(np.max(vc - ve))
        if peak > worst_vce:
            worst_device, worst_vce = path, peak
    result.update(vce_max=worst_vce, vce_device=worst_device, devices=len(pairs))
    print(f"conversion: {tag}, code {code}, gain {gain_db:.2f} dB, {cpu:.0f} s CPU", flush=True)
    _results[key] = result
    return result
