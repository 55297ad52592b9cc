"""Bench drivers that signoff runs as command benches."""

import argparse
import cmath
import json
import math
import os
import resource
import sys

from . import spice, wrdata


# Drive level and supply of the VCE scan under drive
DRIVE_DBM = -20
DRIVE_VDD = 1.89

# IF frequencies of the IF response, with the LO at 60 GHz
IF_POINTS = (0.5e9, 1e9, 1.5e9)


class Run:
    """One corner or sample of a bench, as signoff sets it up."""

    def __init__(self):
        self.header = spice.environment("SIGNOFF_HEADER")
        self.netlist = spice.environment("SIGNOFF_NETLIST")
        self.folder = spice.environment("SIGNOFF_DIR")
        self.corner = spice.environment("SIGNOFF_CORNER")
        self.temp = float(spice.environment("SIGNOFF_TEMP"))
        self.vdd = float(spice.environment("SIGNOFF_VDD"))
        self.own_supply = own_supply(self.corner, self.vdd)
        spice.prepare(self.folder)

    def netlist_text(self):
        parts = [self.netlist] + [os.path.join(spice.ROOT, parent) for parent in spice.PARENTS]
        return "\n".join(open(path).read() for path in parts)


def own_supply(corner, vdd):
    """False where a row's condition moved the supply off the corner's own, as for the
    rows at 1.89 V. A corner outside the specification's (make crossed) counts as its own."""
    from . import blocks

    try:
        _, _, nominal = blocks.corner_libraries(corner)
    except ValueError:
        return True
    return abs(vdd - nominal) < 1e-6


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def conversion(run, options):
    from . import compression, conversion as bench, trim

    picked = trim.search(run)
    code = picked.code
    trimmed = bench.simulate(run, code, "trimmed")
    untrimmed = bench.simulate(run, 8, "code8")
    small = [trimmed, untrimmed]

    # Band edges after trim, at the corner's own supply
    if run.own_supply:
        band = [trimmed if f_rf == bench.F_RF else
                bench.simulate(run, code, f"band{f_rf / 1e9:g}g", f_rf=f_rf, f_lo=f_rf - bench.F_IF)
                for f_rf in bench.BAND]
        small += band
        gains = [result["gain_db"] for result in band]
        for f_rf, gain in zip(bench.BAND, gains):
            figure(f"gain_{f_rf / 1e9:g}ghz_db".replace(".", "p"), gain)
        figure("gain_band_db", min(gains))
        figure("band_ripple_db", max(gains) - min(gains))

    # Drive at the band points, wherever the supply is at its top
    if abs(run.vdd - DRIVE_VDD) < 1e-6:
        drive = [bench.simulate(run, code, f"drive{f_rf / 1e9:g}g", rf_open_v=compression.open_circuit_v(DRIVE_DBM),
                                f_rf=f_rf, f_lo=f_rf - bench.F_IF) for f_rf in bench.BAND]
        driven = max(drive, key=lambda result: result["vce_max"])
        print(f"conversion: at {DRIVE_DBM} dBm the largest VCE is at {driven['vce_device']}, "
              f"RF {driven['f_rf'] / 1e9:g} GHz")
        figure("vce_max_drive", driven["vce_max"])

    worst = max(small, key=lambda result: result["vce_max"])
    print(f"conversion: {trimmed['devices']} npn13G2 scanned, largest VCE at {worst['vce_device']}")
    figure("gain_db", trimmed["gain_db"])
    figure("gain_untrimmed_db", untrimmed["gain_db"])
    figure("trim_code", code)
    figure("trim_interpolated_db", picked.interpolated_db)
    figure("trim_residual_db", picked.measured_db)
    figure("supply_ma", trimmed["supply_ma"])
    figure("vce_max", worst["vce_max"])
    figure("if_offset_mv", trimmed["offset_mv"])
    figure("if_lo_leak_mv", trimmed["lo_leak_mv"])
    figure("conversion_cpu_s", trimmed["cpu_s"])


def lna(run, options):
    from . import lna as bench, trim

    code = trim.search(run).code
    figures = bench.measure(run, code)
    figure("trim_code", code)
    for name, value in figures.items():
        figure(name, value)


def psrr(run, options):
    from . import psrr as bench, trim

    code = trim.search(run).code
    figures = bench.measure(run, code, options.step, options.tone, options.reltol, options.settle, options.whole)
    figure("trim_code", code)
    for name, value in figures.items():
        figure(name, value)


def compression(run, options):
    from . import compression as bench, trim

    code = trim.search(run).code
    figure("trim_code", code)
    for name, value in bench.measure(run, code).items():
        figure(name, value)


def trim(run, options):
    from . import trim as production

    picked = production.search(run)
    figure("trim_code", picked.code)
    figure("trim_interpolated_db", picked.interpolated_db)
    figure("trim_residual_db", picked.measured_db)
    figure("trim_stepped", int(picked.stepped))
    figure("trim_temp_c", picked.temp_c)
    figure("trim_vdd_v", picked.vdd_v)


def model(run, options):
    from . import compression, conversion, lna, model as equations, model_runs, trim

    code = trim.search(run).code
    figure("trim_code", code)

    # Block runs that set the model's parameters
    lna_s = model_runs.lna_sparams(run)
    lna_nf = lna.noise_figures(run, [code], conversion.F_RF, "model_lna_noise")[code]
    mixer = model_runs.mixer_curve(run)
    small = mixer[0]
    mixer_nf = model_runs.mixer_noise(run, small)

    # Conversion gain against code, and the transistors at three codes
    predicted = {each: equations.conversion_gain_db(s["s21"], s["s22"], small["gamma"], small["gain_db"])
                 for each, s in lna_s.items()}
    measured = {}
    for each in (0, 8, 15):
        measured[each] = conversion.simulate(run, each, f"code{each}")["gain_db"]
        print(f"model: code {each}, model {predicted[each]:.2f} dB, transistors {measured[each]:.2f} dB, "
              f"mismatch {equations.mismatch_db(lna_s[each]['s22'], small['gamma']):+.2f} dB", flush=True)
        figure(f"tran_gain_code{each}_db", measured[each])
    figure("gain_error_db", max(abs(predicted[each] - measured[each]) for each in measured))

    # Compression and noise at the trimmed code
    s = lna_s[code]
    lna_gains = model_runs.lna_curve(run, code)
    taken = [point["taken_dbm"] for point in mixer]
    mixer_gains = [point["gain_taken_db"] for point in mixer]
    receiver = equations.cascade_compression(model_runs.LNA_LEVELS_DBM, lna_gains, taken, mixer_gains)
    figure("p1db_in_dbm", compression.p1db(model_runs.LNA_LEVELS_DBM, receiver))
    print("model: the noise figures below are estimates from .noise, because ngspice has no periodic "
          "noise analysis", flush=True)
    nf_dsb = equations.cascade_noise_db(lna_nf, equations.available_gain(s["s21"], s["s22"]), mixer_nf)
    figure("nf_db", nf_dsb)
    figure("nf_ssb_db", equations.single_sideband_db(nf_dsb, abs(s["s21"]) ** 2, abs(s["s21_image"]) ** 2))
    figure("lna_nf_db", lna_nf)
    figure("mixer_nf_dsb_db", mixer_nf)
    figure("mixer_gain_db", small["gain_db"])
    figure("mixer_gamma_mag", abs(small["gamma"]))
    figure("mixer_gamma_deg", math.degrees(cmath.phase(small["gamma"])))

    # Curves for the datasheet's plots
    curves = {"trim_code": code, "model_gain_db": [predicted[each] for each in range(16)],
              "transistor_gain_db": {str(each): value for each, value in measured.items()},
              "levels_dbm": list(model_runs.LNA_LEVELS_DBM), "lna_gain_db": lna_gains,
              "receiver_gain_db": receiver, "mixer_taken_dbm": taken, "mixer_gain_db": mixer_gains}
    with open(os.path.join(run.folder, "model_curves.json"), "w") as handle:
        json.dump(curves, handle, indent=1)


def if_response(run, options):
    from . import conversion as bench, trim

    code = trim.search(run).code
    figure("trim_code", code)
    gains = {}
    for f_if in IF_POINTS:
        result = bench.simulate(run, code, f"if{f_if / 1e9:g}g", f_rf=bench.F_LO + f_if, f_lo=bench.F_LO)
        gains[f_if] = result["gain_db"]
        figure(f"gain_if_{f_if / 1e9:g}ghz_db".replace(".", "p"), result["gain_db"])
    for f_if in IF_POINTS[1:]:
        figure(f"if_fall_{f_if / 1e9:g}ghz_db".replace(".", "p"), gains[IF_POINTS[0]] - gains[f_if])


def op_table(run, options):
    from . import optable, trim

    code = trim.search(run).code
    for name, value in optable.measure(run, code).items():
        figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["conversion", "lna", "psrr", "compression", "trim", "model", "op_table",
                                           "if_response"])
    parser.add_argument("--step", type=float, default=float(os.environ.get("PEGARX_PSRR_STEP", 0)) or None,
                        help="psrr: largest time step in s (default: the bench's own, or PEGARX_PSRR_STEP)")
    parser.add_argument("--tone", type=float, default=float(os.environ.get("PEGARX_PSRR_TONE", 0.01)),
                        help="psrr: supply tone amplitude in V, 0 for the settling check (or PEGARX_PSRR_TONE)")
    parser.add_argument("--reltol", type=float, default=float(os.environ.get("PEGARX_PSRR_RELTOL", 0)) or None,
                        help="psrr: relative tolerance (default: the deck's own, or PEGARX_PSRR_RELTOL)")
    parser.add_argument("--whole", action="store_true", default=bool(os.environ.get("PEGARX_PSRR_WHOLE")),
                        help="psrr: Fourier terms over whole periods of every tone in a 100 ns window, "
                             "for the comparison with the fit (or PEGARX_PSRR_WHOLE)")
    parser.add_argument("--settle", type=float, default=float(os.environ.get("PEGARX_SETTLE", 0)) or None,
                        help="time before every Fourier window in s (default: the bench's own, or PEGARX_SETTLE)")
    parser.add_argument("--cold", action="store_true", default=bool(os.environ.get("PEGARX_COLD")),
                        help="start every run from the operating point's temperatures (or PEGARX_COLD)")
    options = parser.parse_args(argv)
    from . import conversion
    conversion.settings.update(settle=options.settle or conversion.SETTLE, preheat=not options.cold)
    try:
        run = Run()
        print(f"{options.bench}: corner {run.corner}, {run.temp:g} C, {run.vdd:g} V, in {run.folder}",
              flush=True)
        print(f"{options.bench}: gain windows open {conversion.settings['settle'] * 1e9:g} ns after the start, "
              + ("from the temperatures that the LO sets" if conversion.settings["preheat"]
                 else "from the operating point's temperatures"), flush=True)
        globals()[options.bench](run, options)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("bench_cpu_s", usage.ru_utime + usage.ru_stime)
    except (spice.SimulationError, wrdata.DataError, ValueError) as error:
        print(f"{options.bench}: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
