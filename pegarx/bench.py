"""Bench drivers that signoff runs as command benches."""

import argparse
import os
import resource
import sys

from . import spice, wrdata


class Run:
    """One corner or sample of a bench, as signoff sets it up."""

    def __init__(self):
        self.header = spice.environment("SIGNOFF_HEADER")
        self.netlist = spice.environment("SIGNOFF_NETLIST")
        self.folder = spice.environment("SIGNOFF_DIR")
        self.corner = spice.environment("SIGNOFF_CORNER")
        self.temp = float(spice.environment("SIGNOFF_TEMP"))
        self.vdd = float(spice.environment("SIGNOFF_VDD"))
        spice.prepare(self.folder)

    def netlist_text(self):
        parts = [self.netlist] + [os.path.join(spice.ROOT, parent) for parent in spice.PARENTS]
        return "\n".join(open(path).read() for path in parts)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def conversion(run, options):
    from . import conversion as bench, trim

    code, residual = trim.search(run)
    trimmed = bench.simulate(run, code, "trimmed")
    untrimmed = bench.simulate(run, 8, "code8")
    worst = max(trimmed, untrimmed, key=lambda result: result["vce_max"])
    print(f"conversion: {trimmed['devices']} npn13G2 scanned, largest VCE at {worst['vce_device']}")
    figure("gain_db", trimmed["gain_db"])
    figure("gain_untrimmed_db", untrimmed["gain_db"])
    figure("trim_code", code)
    figure("trim_residual_db", residual)
    figure("supply_ma", trimmed["supply_ma"])
    figure("vce_max", worst["vce_max"])
    figure("if_offset_mv", trimmed["offset_mv"])
    figure("conversion_cpu_s", trimmed["cpu_s"])


def lna(run, options):
    from . import lna as bench, trim

    code, _ = trim.search(run)
    figures = bench.measure(run, code)
    figure("trim_code", code)
    for name, value in figures.items():
        figure(name, value)


def psrr(run, options):
    from . import psrr as bench, trim

    code, _ = trim.search(run)
    figures = bench.measure(run, code, options.step, options.tone, options.reltol, options.settle)
    figure("trim_code", code)
    for name, value in figures.items():
        figure(name, value)


def compression(run, options):
    from . import compression as bench, trim

    code, _ = trim.search(run)
    figure("trim_code", code)
    for name, value in bench.measure(run, code).items():
        figure(name, value)


def op_table(run, options):
    from . import optable, trim

    code, _ = trim.search(run)
    for name, value in optable.measure(run, code).items():
        figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["conversion", "lna", "psrr", "compression", "op_table"])
    parser.add_argument("--step", type=float, default=float(os.environ.get("PEGARX_PSRR_STEP", 0)) or None,
                        help="psrr: largest time step in s (default: the bench's own, or PEGARX_PSRR_STEP)")
    parser.add_argument("--tone", type=float, default=float(os.environ.get("PEGARX_PSRR_TONE", 0.01)),
                        help="psrr: supply tone amplitude in V, 0 for the settling check (or PEGARX_PSRR_TONE)")
    parser.add_argument("--reltol", type=float, default=float(os.environ.get("PEGARX_PSRR_RELTOL", 0)) or None,
                        help="psrr: relative tolerance (default: the deck's own, or PEGARX_PSRR_RELTOL)")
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
