"""Production trim of the LNA current."""

import collections
import fcntl
import hashlib
import json
import math
import os
import re

from . import spice

# Conversion gain at 27 C and 1.8 V. slow_hot shares the ss code and its LNA falls about
# 2 dB from 27 C, so the target keeps the LNA's least S21 in band above 15 dB there.
TARGET_DB = 16.5
CODES = (4, 12)
TEMP_C = 27.0
VDD_V = 1.8


def pick_code(code_a, gain_a, code_b, gain_b, target=TARGET_DB):
    """Interpolate gain in dB between two codes and pick the code nearest target.

    Returns the code, clamped to 0..15, and its residual: the interpolated
    gain at that code less the target.
    """
    if code_a == code_b:
        raise ValueError("the two trim codes must differ")
    if not all(math.isfinite(value) for value in (gain_a, gain_b)):
        raise ValueError("a trim gain is not finite")
    slope = (gain_b - gain_a) / (code_b - code_a)
    if slope <= 0:
        raise ValueError(f"gain does not rise with code ({gain_a:.2f} dB at {code_a}, "
                         f"{gain_b:.2f} dB at {code_b})")
    ideal = code_a + (target - gain_a) / slope
    code = int(min(15, max(0, math.floor(ideal + 0.5))))
    residual = gain_a + slope * (code - code_a) - target
    return code, residual


def verify(code, measured_db, step_db, target=TARGET_DB):
    """The code one step toward the target when the measured residual exceeds half a
    step, else the same code. The result stays within 0 to 15."""
    residual = measured_db - target
    if abs(residual) <= step_db / 2:
        return code
    return int(min(15, max(0, code + (-1 if residual > 0 else 1))))


Trim = collections.namedtuple("Trim", "code interpolated_db measured_db temp_c vdd_v stepped")


def measure(run, code, tag):
    """Conversion gain at one code at the corner's process, 27 C and 1.8 V."""
    from . import conversion

    result = conversion.simulate(run, code, tag, temp=TEMP_C, vdd=VDD_V)
    print(f"trim: code {code} ran at {result['temp_c']:.2f} C and {result['vcc_v']:.3f} V, "
          f"gain {result['gain_db']:.2f} dB", flush=True)
    if abs(result["temp_c"] - TEMP_C) > 0.01 or abs(result["vcc_v"] - VDD_V) > 1e-3:
        raise spice.SimulationError("the trim run did not hold 27 C and 1.8 V")
    return result


def search(run):
    """Production trim, made once for each circuit and process in a sign-off run.

    Every point of the run whose trim would simulate the same decks (the same cells, models
    and mismatch draws, at 27 C and 1.8 V whatever the point's own temperature and supply)
    takes the trim that the first of them made. A lock makes the others wait for it.
    """
    if run is None:
        return choose(run)
    path = shared_path(run)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            with open(path) as handle:
                record = json.load(handle)
            result = Trim(**record["trim"])
            print(f"trim: same production trim as {record['point']}, code {result.code}, "
                  f"interpolated residual {result.interpolated_db:+.2f} dB, measured {result.measured_db:+.2f} dB, "
                  f"at {result.temp_c:.2f} C and {result.vdd_v:.3f} V", flush=True)
            return result
        result = choose(run)
        with open(path + ".new", "w") as handle:
            json.dump({"point": os.path.relpath(run.folder, os.path.dirname(os.path.dirname(path))),
                       "trim": result._asdict()}, handle)
        os.replace(path + ".new", path)
    return result


def shared_path(run):
    """Where a run's trim is kept for the other points: beside the run's bench folders,
    named by a hash of all that the trim's decks and measurement read."""
    from . import conversion

    digest = hashlib.sha256()
    with open(run.header) as handle:
        header = [line for line in handle.read().splitlines()
                  if not line.startswith("*") and not re.match(r"(?i)\.temp\b|\.param\s+vdd\s*=", line)]
    digest.update("\n".join(header).encode())
    digest.update(run.netlist_text().encode())
    for name in ("benches/" + conversion.TEMPLATE, "pegarx/conversion.py", "pegarx/trim.py", "pegarx/tone.py",
                 "pegarx/thermal.py", "pegarx/netlist.py", "pegarx/spice.py", "pegarx/wrdata.py",
                 "models/passives.sp"):
        with open(os.path.join(spice.ROOT, name), "rb") as handle:
            digest.update(handle.read())
    digest.update(repr(sorted(conversion.settings.items())).encode())
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(run.folder))))
    return os.path.join(root, "trim", digest.hexdigest()[:20] + ".json")


def choose(run):
    """Interpolate between two codes, then measure the picked code and step one code when
    its residual exceeds half a step."""
    first, second = (measure(run, code, f"trim_code{code}") for code in CODES)
    code, interpolated = pick_code(CODES[0], first["gain_db"], CODES[1], second["gain_db"])
    step = (second["gain_db"] - first["gain_db"]) / (CODES[1] - CODES[0])
    print(f"trim: code {code}, interpolated residual {interpolated:+.2f} dB against {TARGET_DB:.1f} dB, "
          f"{step:.2f} dB a code", flush=True)

    # Verify the picked code, and step once if it misses by more than half a step
    picked = measure(run, code, "trim_verify")
    measured = picked["gain_db"] - TARGET_DB
    stepped = verify(code, picked["gain_db"], step)
    moved = False
    if stepped != code:
        again = measure(run, stepped, "trim_step")
        print(f"trim: code {code} measured {measured:+.2f} dB, past half a step, code {stepped} "
              f"measured {again['gain_db'] - TARGET_DB:+.2f} dB", flush=True)
        if abs(again["gain_db"] - TARGET_DB) < abs(measured):
            code, picked, measured, moved = stepped, again, again["gain_db"] - TARGET_DB, True
            interpolated = first["gain_db"] + step * (code - CODES[0]) - TARGET_DB
    result = Trim(code, interpolated, measured, picked["temp_c"], picked["vcc_v"], moved)
    print(f"trim: code {code}, interpolated residual {interpolated:+.2f} dB, measured {measured:+.2f} dB, "
          f"at {result.temp_c:.2f} C and {result.vdd_v:.3f} V", flush=True)
    return result
