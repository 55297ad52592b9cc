"""LNA S-parameters, stability at every code, and noise figure."""

import os
import re

import numpy as np

from . import noise, sparams, spice, wrdata
from .conversion import code_bits

F_START = 1e9
F_STOP = 110e9
POINTS = 219
F_GAIN = 60e9
BAND = (57e9, 64e9)
S22_POINTS = (1e9, 10e9, 110e9)
STAGE_NAMES = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]


def code_loop(run, folder, probes, names, prefix, analysis):
    # Set the trim pins for each code and sweep
    lines = [".control"]
    for code in range(16):
        for bit, value in code_bits(code).items():
            lines.append(f"alter vtrim{bit[1]} dc = {run.vdd * value}")
        lines.append(analysis)
        lines.append(f"wrdata {prefix}_code{code}.txt " + " ".join(names))
    lines.append(".endc")
    with open(os.path.join(folder, probes), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def sweep(run, template, tag, names, params=None, analysis=f"sp lin {POINTS} {F_START} {F_STOP}"):
    folder = run.folder
    setup = spice.write_setup(folder, f"setup_{tag}.spice", run.header, run.netlist, params or {})
    probes = f"probes_{tag}.spice"
    deck = spice.deck(template, folder, f"{tag}.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": probes})
    code_loop(run, folder, probes, names, tag, analysis)
    print(f"lna: {tag}, 16 codes, running", flush=True)
    _, cpu = spice.run(deck)
    return cpu


def code_sparams(run, tag):
    """The two-port of every code that sweep() wrote under tag, as (code, frequency, S)."""
    for each in range(16):
        frequency, s = sparams.read(os.path.join(run.folder, f"{tag}_code{each}.txt"), F_START, F_STOP, POINTS)
        yield each, frequency, s


def measure(run, code):
    figures = {}

    # Whole LNA at every code
    sweep(run, "lna_sparams.sp", "lna_sp", sparams.NAMES, {"lscale": 1})
    mu_by_code, s22_worst = {}, {f: 0.0 for f in S22_POINTS}
    for each, frequency, s in code_sparams(run, "lna_sp"):
        mu_by_code[each] = float(np.min(sparams.mu(s)))
        for f in S22_POINTS:
            s22_worst[f] = max(s22_worst[f], float(abs(sparams.at(frequency, s[:, 1, 1], f))))
        if each == code:
            figures["s21_db"] = float(sparams.db(sparams.at(frequency, s[:, 1, 0], F_GAIN)))
            figures["s21_band_db"] = float(np.min(sparams.db(sparams.band(frequency, s[:, 1, 0], *BAND))))
            figures["s11_db"] = float(np.max(sparams.db(sparams.band(frequency, s[:, 0, 0], *BAND))))
    worst_code, worst_mu = sparams.worst(mu_by_code)
    figures["mu_min"] = worst_mu
    figures["mu_min_code"] = worst_code
    for f, value in s22_worst.items():
        figures[f"s22_{f / 1e9:g}ghz"] = value

    # Margin against layout inductance: every line doubled
    sweep(run, "lna_sparams.sp", "lna_sp_lines2x", sparams.NAMES, {"lscale": 2})
    doubled = {each: float(np.min(sparams.mu(s))) for each, _, s in code_sparams(run, "lna_sp_lines2x")}
    figures["mu_min_lines2x"] = sparams.worst(doubled)[1]

    # Each stage alone, cut at the interstage plane, with the lines as drawn and doubled
    for lscale, suffix in ((1, ""), (2, "_lines2x")):
        tag = f"lna_stages{suffix}"
        sweep(run, "lna_stages.sp", tag, STAGE_NAMES, {"lscale": lscale})
        stage_mu = {}
        for each in range(16):
            path = os.path.join(run.folder, f"{tag}_code{each}.txt")
            frequency, vectors = wrdata.read(path, STAGE_NAMES, complex_values=True, rows=POINTS)
            s = np.empty((len(frequency), 4, 4), dtype=complex)
            for name, values in vectors.items():
                i, j = (int(index) - 1 for index in name.split("_")[1:])
                s[:, i, j] = values
            for stage, ports in ((1, (0, 1)), (2, (2, 3))):
                stage_mu[(stage, each)] = float(np.min(sparams.mu(sparams.sub_two_port(s, *ports))))
        (worst_stage, stage_code), worst_stage_mu = sparams.worst(stage_mu)
        figures[f"stage_mu_min{suffix}"] = worst_stage_mu
        print(f"lna: least stage mu{suffix.replace('_', ' ')} {worst_stage_mu:.3f} in stage {worst_stage} "
              f"at code {stage_code}")

    # Noise figure at the trimmed code
    figures["nf_db"] = noise_figure(run, code)
    return figures


def noise_figures(run, codes, frequency=F_GAIN, tag="lna_noise"):
    """Noise figure of the LNA at one frequency for each code, as {code: dB}."""
    folder = run.folder
    setup = spice.write_setup(folder, f"setup_{tag}.spice", run.header, run.netlist, code_bits(codes[0]))
    probes = f"probes_{tag}.spice"
    deck = spice.deck("lna_noise.sp", folder, f"{tag}.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": probes})

    # Each noise analysis adds a spectrum plot and an integrated one
    lines = [".control"]
    for index, code in enumerate(codes):
        for bit, value in code_bits(code).items():
            lines.append(f"alter vtrim{bit[1]} dc = {run.vdd * value}")
        lines += [f"noise v(rf_out) vsource lin 1 {frequency:g} {frequency:g} 1",
                  f"setplot noise{2 * index + 1}", f"echo noise_code = {code}",
                  "print onoise_spectrum onoise_rsource"]
    lines.append(".endc")
    with open(os.path.join(folder, probes), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    print(f"lna: noise at {frequency / 1e9:g} GHz, codes {', '.join(map(str, codes))}, running", flush=True)
    text, _ = spice.run(deck)
    found = {}
    for name in ("noise_code", "onoise_spectrum", "onoise_rsource"):
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != len(codes):
            raise wrdata.DataError(f"{tag}: {name} printed {len(values)} times for {len(codes)} codes")
        found[name] = [float(value) for value in values]
    if found["noise_code"] != [float(code) for code in codes]:
        raise wrdata.DataError(f"{tag}: codes printed out of order")
    return {code: noise.noise_figure_db(total, source, run.temp)
            for code, total, source in zip(codes, found["onoise_spectrum"], found["onoise_rsource"])}


def noise_figure(run, code):
    return noise_figures(run, [code])[code]
