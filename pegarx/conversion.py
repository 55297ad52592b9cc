"""Conversion transient of the whole receiver."""

import math
import os

import numpy as np

from . import netlist, spice, tone, wrdata

F_RF = 60.5e9
F_LO = 60e9
F_IF = 0.5e9

# -40 dBm and 0 dBm available from 50 ohm, as open-circuit peak volts
RF_OPEN_V = math.sqrt(8 * 50 * 1e-7)
LO_OPEN_V = math.sqrt(8 * 50 * 1e-3)

STEP = 0.4e-12
SETTLE = 3e-9
WINDOW = 1 / F_IF
SIGNALS = ["v(if_p)", "v(if_n)", "i(vsup)", "v(temp_sense)", "v(vcc)"]


def code_bits(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return {f"b{bit}": (int(code) >> bit) & 1 for bit in range(4)}


def simulate(run, code, tag, temp=None, vdd=None, scan_vce=True, rf_open_v=RF_OPEN_V):
    """Run the conversion transient at one code and return its figures."""
    folder = run.folder
    params = dict(code_bits(code), vrf=rf_open_v, vlo=LO_OPEN_V, tstep=STEP, tstop=SETTLE + WINDOW)
    setup = spice.write_setup(folder, f"setup_{tag}.spice", run.header, run.netlist, params, temp, vdd)
    probes = f"probes_{tag}.spice"
    deck = spice.deck("conversion.sp", folder, f"conversion_{tag}.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": probes})

    # List every npn13G2's collector and emitter for the VCE scan
    pairs = []
    if scan_vce:
        pairs = netlist.devices(run.netlist_text() + open(deck).read(), "xdut")
    nodes = sorted({node for _, c, e in pairs for node in (c, e) if node != "0"})
    with open(os.path.join(folder, probes), "w") as handle:
        handle.write(".control\n")
        handle.write("save " + " ".join(SIGNALS + [f"v({node})" for node in nodes]) + "\n")
        handle.write("run\n")
        handle.write(f"wrdata signals_{tag}.txt " + " ".join(SIGNALS) + "\n")
        if nodes:
            handle.write(f"wrdata vce_{tag}.txt " + " ".join(f"v({node})" for node in nodes) + "\n")
        handle.write(".endc\n")

    print(f"conversion: {tag}, code {code}, running", flush=True)
    _, cpu = spice.run(deck)
    time, signals = wrdata.read(os.path.join(folder, f"signals_{tag}.txt"), SIGNALS)
    if time[-1] < SETTLE + WINDOW * (1 - 1e-9):
        raise wrdata.DataError(f"{tag}: transient stopped at {time[-1]:g} s")

    # IF tone over one whole IF period after settling
    start = SETTLE
    differential = signals["v(if_p)"] - signals["v(if_n)"]
    if_amplitude = tone.amplitude(time, differential, F_IF, start)
    gain_db = 20 * math.log10(if_amplitude / rf_open_v) + 10 * math.log10(2)
    window = time >= start
    result = {
        "code": code,
        "gain_db": gain_db,
        "if_amplitude_v": if_amplitude,
        "supply_ma": -1e3 * np.trapezoid(signals["i(vsup)"][window], time[window]) / (time[-1] - start),
        "temp_c": float(np.mean(signals["v(temp_sense)"])),
        "vcc_v": float(np.mean(signals["v(vcc)"])),
        "cpu_s": cpu,
    }

    # Largest VCE of every npn13G2 over the whole transient
    if pairs:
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
    return result
