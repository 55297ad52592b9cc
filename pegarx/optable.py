"""Operating point of every npn13G2 and every bias output."""

import os
import re

from . import netlist, spice, wrdata
from .conversion import F_LO, F_RF, LO_OPEN_V, RF_OPEN_V, code_bits

BIAS_PINS = ["ib_lna1", "ib_lna2", "ib_cas", "ib_mix", "ib_lo", "ib_buf"]


def measure(run, code):
    """Print the table and return the least VCE headroom figures."""
    folder = run.folder
    params = dict(code_bits(code), vrf=RF_OPEN_V, vlo=LO_OPEN_V, frf=F_RF, flo=F_LO, tstep=1e-12, tstop=1e-12)
    setup = spice.write_setup(folder, "setup_op.spice", run.header, run.netlist, params)
    deck = spice.deck("conversion.sp", folder, "op_table.sp",
                      {"setup.spice": os.path.basename(setup), "probes.spice": "probes_op.spice"})
    devices = netlist.terminals(run.netlist_text() + open(deck).read(), "xdut")
    nodes = {node for _, *terminals in devices for node in terminals if node != "0"}
    nodes = sorted(nodes | {f"xdut.{pin}" for pin in BIAS_PINS} | {"vcc"})
    with open(os.path.join(folder, "probes_op.spice"), "w") as handle:
        handle.write(".control\nop\n")
        handle.writelines(f"print v({node})\n" for node in nodes)
        handle.write(".endc\n")

    print(f"op_table: code {code}, running", flush=True)
    text, _ = spice.run(deck)
    voltage = {"0": 0.0}
    for node in nodes:
        found = re.findall(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise wrdata.DataError(f"op_table: v({node}) printed {len(found)} times")
        voltage[node] = float(found[0])

    # Table of every device and every bias output
    print(f"{'npn13G2':48s} {'VCE':>7s} {'VBE':>7s}")
    vce = {}
    for path, collector, base, emitter in sorted(devices):
        vce[path] = voltage[collector] - voltage[emitter]
        print(f"{path:48s} {vce[path]:7.3f} {voltage[base] - voltage[emitter]:7.3f}")
    print(f"{'bias output':48s} {'VDS':>7s}")
    vds = {}
    for pin in BIAS_PINS:
        vds[pin] = voltage["vcc"] - voltage[f"xdut.{pin}"]
        print(f"{pin:48s} {vds[pin]:7.3f}")
    return {
        "op_vce_max": max(vce.values()),
        "op_vce_min": min(vce.values()),
        "op_vds_bias_min": min(vds.values()),
    }
