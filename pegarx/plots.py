"""Datasheet plots from a signoff run's bench folders."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import conversion, lna, sparams, wrdata  # noqa: E402


def trimmed_code(log_path):
    found = re.findall(r"^trim_code = (\d+)", open(log_path).read(), re.MULTILINE)
    if len(found) != 1:
        raise wrdata.DataError(f"{log_path}: no single trim_code line")
    return int(found[0])


def lna_plot(folder, output, label):
    code = trimmed_code(os.path.join(folder, "command.log"))
    frequency, s = sparams.read(os.path.join(folder, f"lna_sp_code{code}.txt"), lna.F_START, lna.F_STOP, lna.POINTS)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(frequency / 1e9, sparams.db(s[:, 1, 0]), label="S21")
    top.plot(frequency / 1e9, sparams.db(s[:, 0, 0]), label="S11")
    top.plot(frequency / 1e9, sparams.db(s[:, 1, 1]), label="S22")
    top.axvspan(57, 64, color="0.9")
    top.set_ylabel("dB")
    top.legend(loc="lower right")
    top.grid(True)
    bottom.semilogy(frequency / 1e9, sparams.mu(s), color="C3")
    bottom.set_ylim(0.8, 200)
    bottom.axhline(1.05, color="k", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("mu")
    bottom.set_xlabel("frequency (GHz)")
    bottom.grid(True)
    top.set_title(f"LNA at code {code}, {label}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def conversion_plot(folder, output, label):
    time, signals = wrdata.read(os.path.join(folder, "signals_trimmed.txt"), conversion.SIGNALS)
    differential = (signals["v(if_p)"] - signals["v(if_n)"]) * 1e3
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e9, differential, linewidth=0.6)
    axis.axvspan(conversion.SETTLE * 1e9, (conversion.SETTLE + conversion.WINDOW) * 1e9, color="0.9")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("if_p - if_n (mV)")
    axis.set_title(f"Conversion at the trimmed code, -40 dBm at 60.5 GHz, {label}")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff output folder, such as build/signoff/pegarx")
    parser.add_argument("--label", required=True, help="the run's name, printed on each plot")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    try:
        lna_plot(os.path.join(options.run, "spec", "lna", "tt"), os.path.join(options.out, "lna_tt.png"), options.label)
        conversion_plot(os.path.join(options.run, "spec", "conversion", "tt"),
                        os.path.join(options.out, "conversion_tt.png"), options.label)
    except (OSError, wrdata.DataError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
