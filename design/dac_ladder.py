#!/usr/bin/env python3
"""Writes dac.sp: the ladder DAC on the triode replica, and its selection tree.

Runs one typical-corner sweep of a triode unit's resistance against its gate
voltage, then places the 32 taps so that each DAC step multiplies that
resistance by 1.4 ** (1 / 31).
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

UNIT = "w=0.44u l=0.5u"
REPLICA = "w=14.08u l=0.5u ng=32"
LADDER_OHM = 60e3
RANGE = 1.4
TAPS = 32
OHM_PER_UM = 256.9
CONTACT_OHM = 70.0

DECK = f"""dac ladder sizing
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
Vdd vdd 0 1.2
Vgate gate 0 0
Vdrain drain 0 1.15
Xunit drain gate vdd vdd sg13_lv_pmos {UNIT}
Xreplica top top vdd vdd sg13_lv_pmos {REPLICA}
Rladder top 0 {LADDER_OHM:g}
.control
set num_threads=1
op
echo "replica_volts = $&v(top)"
dc Vgate 0 0.6 0.001
let resistance = 0.05/abs(i(Vdrain))
wrdata {{out}} resistance
.endc
.end
"""


def main():
    folder = Path(tempfile.mkdtemp(prefix="dac_ladder_"))
    out = folder / "unit.txt"
    (folder / "sizing.sp").write_text(DECK.replace("{out}", str(out)))
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2")
    print("# sizing the ladder at tt", file=sys.stderr)
    log = subprocess.run(["ngspice", "-b", "sizing.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, check=True).stdout
    replica = float(next(line.split("=")[1] for line in log.splitlines() if line.startswith("replica_volts")))
    gate, resistance = np.loadtxt(out, unpack=True)

    # Place the taps on equal resistance ratios
    ratio = RANGE ** (1 / (TAPS - 1))
    targets = resistance[0] * ratio ** np.arange(TAPS)
    taps = np.interp(targets, resistance, gate)
    fractions = taps / replica
    segments = np.diff(np.append(fractions, 1.0)) * LADDER_OHM

    lines = [
        "* Ladder DAC on the triode replica",
        "* Written by design/dac_ladder.py, which sizes the ladder at tt; edit that script, not this file.",
        "",
        ".subckt dac d0 d1 d2 d3 d4 vdac vdd vss",
        "",
        "* Replica of the triode bank",
        f"XMreplica replica replica vdd vdd sg13_lv_pmos {REPLICA} ; 32 triode units, "
        f"{1e6 * replica / LADDER_OHM:.0f} uA keeps it near threshold",
        "",
        f"* Ladder, taps {taps[1] * 1e3:.1f} mV to {taps[-1] * 1e3:.1f} mV of {replica * 1e3:.0f} mV at tt",
    ]
    for index, ohms in enumerate(segments):
        lower = "vss" if index == 0 else f"tap{index}"
        upper = f"tap{index + 1}" if index + 1 < TAPS else "replica"
        if upper == "replica":
            length = (ohms - 2 * CONTACT_OHM) / (2 * OHM_PER_UM)
            lines.append(f"XRtop {lower} {upper} vss rppd w=0.5u l={length:.2f}u ; {ohms:.0f} Ohm above the last tap")
        else:
            length = (ohms - CONTACT_OHM) / OHM_PER_UM
            lines.append(f"XRstep{index} {lower} {upper} vss rppd w=1u l={length:.2f}u ; {ohms:.0f} Ohm, one 1.1 % step")

    lines += ["", "* Bit complements"]
    for bit in range(5):
        lines += [f"XMPinv{bit} d{bit}_n d{bit} vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size",
                  f"XMNinv{bit} d{bit}_n d{bit} vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size"]

    # Selection tree, least significant bit at the leaves
    # Every tap lies below 0.3 V, where a PMOS half would never conduct, so the tree is NMOS alone.
    nodes = ["vss"] + [f"tap{index}" for index in range(1, TAPS)]
    for bit in range(5):
        lines += ["", f"* Tree level {bit}"]
        merged = []
        for pair in range(len(nodes) // 2):
            out = "vdac" if bit == 4 else f"level{bit + 1}_{pair}"
            for choice, node in enumerate(nodes[2 * pair:2 * pair + 2]):
                on = f"d{bit}" if choice else f"d{bit}_n"
                name = f"{bit}_{2 * pair + choice}"
                lines.append(f"XMsel{name} {node} {on} {out} vss sg13_lv_nmos w=0.5u l=0.13u ; "
                             f"full overdrive on taps below 0.3 V")
            merged.append(out)
        nodes = merged
    lines += ["", ".ends dac"]
    Path(__file__).with_name("dac.sp").write_text("\n".join(lines) + "\n")
    print(f"# wrote dac.sp: replica {replica:.4f} V, top tap {taps[-1]:.4f} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
