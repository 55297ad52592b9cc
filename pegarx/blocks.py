"""Block testbenches at a corner of the specification."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

from . import spice

LIMITS = os.path.join(spice.ROOT, "signoff", "pegarx.limits.toml")
LIBRARIES = {"mos": "cornerMOShv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib"}


def corner_libraries(name):
    """Library sections, temperature and supply of one corner of the specification."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise ValueError(f"no corner {name} in {LIMITS}: {', '.join(corners)}")
    corner = corners[name]
    sections = {"mos": f"mos_{corner['process']}"}
    for kind in ("res", "cap", "hbt"):
        sections[kind] = f"{kind}_{corner.get(kind, 'typ')}"
    return sections, corner["temp"], corner["vdd"]


def at_corner(text, name):
    """A block deck with its library sections, .temp and vdd set to the corner's."""
    sections, temp, vdd = corner_libraries(name)
    for kind, library in LIBRARIES.items():
        text = re.sub(rf"(?im)^\.lib {re.escape(library)} \S+", f".lib {library} {sections[kind]}", text)
    # A deck that refers its noise source to 290 K sets .temp through tdeck
    if re.search(r"(?im)^\.param tdeck=", text):
        text, temps = re.subn(r"(?im)^\.param tdeck=\S+", f".param tdeck={temp}", text)
    else:
        text, temps = re.subn(r"(?im)^\.temp \S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?im)^\.param vdd=\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise ValueError("a block deck needs one .temp or tdeck line and one .param vdd line")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", help="block decks under benches/blocks")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    failed = 0
    for deck in options.decks:
        name = os.path.splitext(os.path.basename(deck))[0]
        folder = os.path.join(spice.ROOT, "build", "blocks", options.corner, name)
        os.makedirs(folder, exist_ok=True)

        # Copy the kit's .spiceinit and write the deck with its includes pointing here
        shutil.copy(os.path.join(spice.KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
        with open(os.path.join(folder, ".spiceinit"), "a") as handle:
            handle.write("set num_threads=1\n")
        text = open(deck).read().replace("../../", spice.ROOT + "/")
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(at_corner(text, options.corner))

        print(f"blocks: {name} at {options.corner}, running", flush=True)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        text = open(os.path.join(folder, f"{name}.log")).read()
        if result.returncode != 0:
            print(f"blocks: {name} failed, see {folder}/{name}.log", flush=True)
            failed += 1
            continue
        for line in text.splitlines():
            if re.match(r"^[a-z_0-9]+ *= ", line):
                print(f"  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
