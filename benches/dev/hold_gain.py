"""Hold gain of one sd_latch at its balance point, both loads, at the six corner and temperature ends.

    make netlist && python3 benches/dev/hold_gain.py

Prints gm of the master's hold device times the nominal load (5 kohm for R_hi,
3 kohm for R_lo), without the devices' output conductance. Runs in build/hold_gain/.
"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = [("tt", 1.8), ("ss", 1.71), ("ff", 1.89)]
LOADS = {0: ("R_hi", 5e3), 1: ("R_lo", 3e3)}
PROBE = "@m.x1.xmm3.msky130_fd_pr__nfet_01v8"


def subcircuit(name, folder):
    text = (ROOT / "build" / "netlist" / f"{name}.spice").read_text()
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", text)
    text = re.sub(r"(?m)^\*\*\.ends$", ".ends", text)
    text = re.sub(r"(?m)^\.end$", "", text)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def deck(process, vdd, temp, lo, latch, bias):
    # master holds while ck is high; equal inputs and a nodeset keep it at balance
    return f"""* sd_latch hold gain
.param mc_mm_switch=0 mc_pr_switch=0
.lib {LIB} {process}
.include {latch}
.include {bias}
.temp {temp}
.options num_threads=1
.nodeset v(x1.m)={vdd - 0.15} v(x1.mb)={vdd - 0.15}
vdd VDD 0 {vdd}
vss VSS 0 0
xb VDD VSS nbias pb bias_bm
vck ck 0 {vdd}
vckb ckb 0 0
vd d 0 {vdd - 0.25}
vdb db 0 {vdd - 0.25}
vlo lo 0 {vdd * lo}
vlob lo_b 0 {vdd * (1 - lo)}
x1 VDD VSS d db ck ckb q qb nbias lo_b lo sd_latch
.control
op
print {PROBE}[gm] {PROBE}[id] v(x1.m) v(x1.mb)
.endc
.end
"""


def main():
    folder = ROOT / "build" / "hold_gain"
    folder.mkdir(parents=True, exist_ok=True)
    latch, bias = subcircuit("sd_latch", folder), subcircuit("bias_bm", folder)
    for process, vdd in CORNERS:
        for temp in (-40, 125):
            row = [f"{process} {temp:4d} C"]
            for lo, (name, load) in LOADS.items():
                path = folder / f"{process}_{temp}_{lo}.sp"
                path.write_text(deck(process, vdd, temp, lo, latch, bias))
                out = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True).stdout
                found = dict(re.findall(r"(\S+)\s*=\s*(\S+)", out))
                gm, drain = float(found[f"{PROBE}[gm]"]), float(found[f"{PROBE}[id]"])
                if abs(float(found["v(x1.m)"]) - float(found["v(x1.mb)"])) > 1e-3:
                    raise SystemExit(f"{path.name}: the latch left its balance point")
                row.append(f"{name} gm R {gm * load:.2f} ({drain * 1e6:.1f} uA)")
            print(", ".join(row))


if __name__ == "__main__":
    main()
