#!/usr/bin/env python3
"""Crossings of bor_bias (or a candidate bias) with bor_reference: VREF, bias current, drift.

Usage: crossings.py NETDIR CELL [CELL ...]
Runs each bias cell with the reference leg at tt, ss with wcs, ff with bcs, ss with bcs and ff with
wcs resistors, each at -40, 27 and 125 C, at VDD = 1.05 V (the trip), with ideal sinks on the other two bias outputs.
Judges against the project's pass line: VREF within -8 % and +10.8 % of its tt value (the trim's
reach less three sigmas of mismatch) and VREF(T) - VREF(27 C) within +-4 mV (the ZTC budget at
the comparator input). Needs ngspice and $PDK_ROOT; each run has the kit's start-up file and one thread.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LOW, HIGH, DRIFT = -8.0, 10.8, 4.0
COMBOS = [("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs")]
TEMPS = [-40, 27, 125]
VDD = 1.05


# nodes by port name: a candidate bias may lack the retention ports
NODES = {"VDD": "vdd", "VSS": "0", "EN": "en", "RET_EN": "0", "IB_REF": "ibr", "IB_COMP": "ibc",
         "IB_HOLD": "ibh", "IB_RET": "ibt"}


def ports(net, cell):
    text = Path(net, f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    if not match:
        raise SystemExit(f"crossings: no subcircuit {cell} in {net}")
    return " ".join(NODES[port] for port in match[1].split())


def run(net, cell, mos, res):
    lib = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/models/"
    deck = f"""* crossings {cell} mos_{mos} res_{res}
.lib {lib}cornerMOSlv.lib mos_{mos}
.lib {lib}cornerRES.lib res_{res}
.include {net}/{cell}.spice
.include {net}/bor_reference.spice
.options method=gear reltol=1e-4
VDD vdd 0 {VDD}
VEN en 0 {VDD}
Vib ibr ib 0
Vc ibc 0 0.6
Vh ibh 0 0.6
X1 {ports(net, cell)} {cell}
X2 vdd 0 ib vref bor_reference
.control
set num_threads=1
foreach t {' '.join(map(str, TEMPS))}
 set temp=$t
 op
 print v(vref) i(vib)
end
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        # the kit's start-up file loads the OSDI models; one thread per run
        kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        Path(folder, ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, cwd=folder)
    v = [float(x) for x in re.findall(r"^v\(vref\) = (\S+)", done.stdout, re.M)]
    i = [float(x) for x in re.findall(r"^i\(vib\) = (\S+)", done.stdout, re.M)]
    if len(v) != len(TEMPS) or len(i) != len(TEMPS):
        raise SystemExit(f"crossings: ngspice failed on {cell} {mos}/{res}")
    return v, i


def table(net, cell):
    net = os.path.abspath(net)
    results = {combo: run(net, cell, *combo) for combo in COMBOS}
    v0 = results[("tt", "typ")][0][1]
    ok = True
    print(f"{cell}: VREF at tt, 27 C = {v0 * 1e3:.1f} mV")
    print("corner   T(C)  VREF(mV)  IB(nA)  drift(mV)  dVtt(%)")
    for mos, res in COMBOS:
        v, i = results[(mos, res)]
        for k, temp in enumerate(TEMPS):
            pct = (v[k] / v0 - 1) * 100
            drift = (v[k] - v[1]) * 1e3
            ok &= LOW <= pct <= HIGH and abs(drift) <= DRIFT
            print(f"{mos}/{res:3s} {temp:5d} {v[k] * 1e3:9.1f} {i[k] * 1e9:7.1f} {drift:9.1f} {pct:8.2f}")
    verdict = "within" if ok else "outside"
    print(f"{cell}: {verdict} the pass line ({LOW:+g} % to {HIGH:+g} %, drift +-{DRIFT:g} mV)\n")


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: crossings.py NETDIR CELL [CELL ...]")
    for cell in argv[2:]:
        table(argv[1], cell)


if __name__ == "__main__":
    main(sys.argv)
