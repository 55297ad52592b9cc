#!/usr/bin/env python3
"""npn13G2 sizing tables."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")

CORNERS = [
    ("tt", "typ", 27),
    ("wcs", "wcs", -20),
    ("wcs", "wcs", 85),
    ("bcs", "bcs", -20),
    ("bcs", "bcs", 85),
]
NX = [1, 2, 4, 8]
DENSITY_MA = [0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5]
VCE = 0.5
F_NOISE = 60e9
F_T = 20e9

# Source impedances for the noise-parameter fit at Nx 4, in ohm, scaled by 4/Nx
SOURCES = [(r, x) for r in (10.0, 25.0, 50.0, 100.0, 200.0) for x in (-100.0, -40.0, 0.0, 40.0, 100.0, 150.0)]


def table_name(corner, temp):
    return f"npn13g2_{corner}_{'m' if temp < 0 else ''}{abs(temp)}C"


def run_ngspice(deck, folder):
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        sys.exit(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def values(text, name):
    found = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == name and parts[1] == "=":
            found.append(float(parts[2]))
    return found


def header(lib, temp):
    return f".lib {MODELS}/cornerHBT.lib hbt_{lib}\n.temp {temp}\n.option num_threads=1\n"


def vbe_for_currents(lib, temp, nx, folder):
    # Sweep VBE and interpolate log(Ic) to find each target current
    deck = f"""* npn13G2 transfer curve
{header(lib, temp)}
vce c 0 {VCE}
vbe b 0 0.7
xq c b 0 0 npn13G2 Nx={nx}
.control
dc vbe 0.55 1.1 0.002
let ic = -i(vce)
wrdata transfer.txt ic
.endc
.end
"""
    run_ngspice(deck, folder)
    data = np.loadtxt(os.path.join(folder, "transfer.txt"))
    vbe, ic = data[:, 0], data[:, 1]
    keep = ic > 1e-7
    targets = np.array(DENSITY_MA) * 1e-3 * nx
    return np.interp(np.log(targets), np.log(ic[keep]), vbe[keep])


def small_signal(lib, temp, nx, vbe, folder):
    # Solve one bias point: DC current, fT, fmax and noise parameters
    omega = 2 * math.pi * F_NOISE
    sweep = []
    for index, (resistance, reactance) in enumerate(sources(nx)):
        inductance = reactance / omega if reactance > 0 else 1e-18
        capacitance = -1 / (omega * reactance) if reactance < 0 else 1.0
        sweep.append(f"alter rs = {resistance}\nalter lx = {inductance}\nalter cx = {capacitance}\n"
                     f"noise v(out) vsig lin 1 {F_NOISE} {F_NOISE} 1\n"
                     f"setplot noise{2 * index + 1}\nprint onoise_spectrum onoise_rs\n")
    deck = f"""* npn13G2 small-signal point
{header(lib, temp)}
vce nc 0 {VCE}
vbias nb 0 {vbe}
lcc nc c 1
lbb nb b 1
xq c b 0 0 npn13G2 Nx={nx}
vsig s1 0 dc 0 ac 1
rs s1 s2 50
lx s2 s3 1e-18
cx s3 b 1
cout c out 1
rload out 0 50 noisy=0
.control
op
print -i(vce)
{"".join(sweep)}.endc
.end
"""
    text = run_ngspice(deck, folder)
    ic = values(text, "-i(vce)")[0]
    totals = values(text, "onoise_spectrum")
    noise_from_source = values(text, "onoise_rs")
    if len(totals) != len(SOURCES) or len(noise_from_source) != len(SOURCES):
        sys.exit(f"noise runs incomplete in {folder}")
    ft, fmax = transit(lib, temp, nx, vbe, folder)
    return ic, ft, fmax, fit_noise(sources(nx), totals, noise_from_source, temp)


def transit(lib, temp, nx, vbe, folder):
    # Drive base and collector in turn for the Y parameters
    deck = f"""* npn13G2 Y parameters
{header(lib, temp)}
v1 b 0 dc {vbe} ac 1
v2 c 0 dc {VCE} ac 0
xq c b 0 0 npn13G2 Nx={nx}
.control
ac lin 1 {F_T} {F_T}
print i(v1) i(v2)
alter v1 ac = 0
alter v2 ac = 1
ac lin 1 {F_T} {F_T}
print i(v1) i(v2)
alter v1 ac = 1
alter v2 ac = 0
ac lin 1 {F_NOISE} {F_NOISE}
print i(v1) i(v2)
alter v1 ac = 0
alter v2 ac = 1
ac lin 1 {F_NOISE} {F_NOISE}
print i(v1) i(v2)
.endc
.end
"""
    text = run_ngspice(deck, folder)
    currents = []
    for line in text.splitlines():
        parts = line.replace(",", " ").split()
        if len(parts) == 4 and parts[0] in ("i(v1)", "i(v2)") and parts[1] == "=":
            currents.append(-complex(float(parts[2]), float(parts[3])))
    if len(currents) != 8:
        sys.exit(f"Y-parameter runs incomplete in {folder}")
    y20 = np.array([[currents[0], currents[2]], [currents[1], currents[3]]])
    y60 = np.array([[currents[4], currents[6]], [currents[5], currents[7]]])
    h21 = y20[1, 0] / y20[0, 0]
    ft = abs(h21) * F_T
    # Mason's unilateral gain gives fmax with a -20 dB/decade slope
    y11, y12, y21, y22 = y60[0, 0], y60[0, 1], y60[1, 0], y60[1, 1]
    gain_u = abs(y21 - y12) ** 2 / (4 * (y11.real * y22.real - y12.real * y21.real))
    fmax = F_NOISE * math.sqrt(gain_u) if gain_u > 0 else float("nan")
    return ft, fmax


def sources(nx):
    return [(r * 4 / nx, x * 4 / nx) for r, x in SOURCES]


def fit_noise(impedances, totals, noise_from_source, temp):
    # Fit F(Ys) = Fmin + Rn/Gs |Ys - Yopt|^2, source referred to 290 K
    kelvin = temp + 273.15
    rows, rhs = [], []
    for (resistance, reactance), total, source in zip(impedances, totals, noise_from_source):
        factor = 1 + (total ** 2 - source ** 2) / (source ** 2 * 290.0 / kelvin)
        admittance = 1 / complex(resistance, reactance)
        g, b = admittance.real, admittance.imag
        rows.append([g, abs(admittance) ** 2, b, 1.0])
        rhs.append(factor * g)
    (a, rn, c, d), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    b_opt = -c / (2 * rn)
    g_opt = math.sqrt(max(d / rn - b_opt ** 2, 0.0))
    f_min = a + 2 * rn * g_opt
    z_opt = 1 / complex(g_opt, b_opt) if g_opt > 0 else complex("nan")
    return 10 * math.log10(f_min), rn, z_opt


def corner_table(corner):
    process, lib, temp = corner
    name = table_name(process, temp)
    print(f"sizing: {name} started", flush=True)
    rows = []
    for nx in NX:
        folder = tempfile.mkdtemp(prefix=f"{name}_nx{nx}_")
        shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
        vbes = vbe_for_currents(lib, temp, nx, folder)
        for density, vbe in zip(DENSITY_MA, vbes):
            ic, ft, fmax, (nfmin, rn, zopt) = small_signal(lib, temp, nx, vbe, folder)
            rows.append({
                "row": f"nx{nx}_j{density:.2f}",
                "nx": nx,
                "jc_ma_per_nx": f"{density:.2f}",
                "ic_ma": f"{ic * 1e3:.3f}",
                "vbe_v": f"{vbe:.4f}",
                "vce_v": f"{VCE:.2f}",
                "ft_ghz": f"{ft / 1e9:.1f}",
                "fmax_ghz": f"{fmax / 1e9:.1f}",
                "nfmin_60g_db": f"{nfmin:.2f}",
                "rn_ohm": f"{rn:.1f}",
                "zopt_re_ohm": f"{zopt.real:.1f}",
                "zopt_im_ohm": f"{zopt.imag:.1f}",
            })
        shutil.rmtree(folder)
    path = os.path.join(TABLES, name + ".csv")
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by sizing/hbt_tables.py, do not edit. npn13G2, hbt_{lib}, {temp} C, "
                     f"VCE {VCE} V, fT from h21 at {F_T / 1e9:.0f} GHz, fmax from Mason's U and noise "
                     f"parameters at {F_NOISE / 1e9:.0f} GHz, source at 290 K.\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"sizing: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    os.environ["PDK"] = "ihp-sg13g2"
    os.makedirs(TABLES, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(corner_table, CORNERS))


if __name__ == "__main__":
    main()
