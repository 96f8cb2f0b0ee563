#!/usr/bin/env python3
"""Writes the cases of tests/test_datasheet.py into this folder: a small CI run folder (run/spec:
values.csv, sens and dtrange logs at three corners) with known answers, and broken inputs.

Known answers: sensitivity 0.29, 0.26, 0.33 at tt, ss_cold, ff_hot (min 0.26, typ 0.29, max 0.33);
trimmed_offset 5, 1, 3 mV at tt (median 3); each sens log a straight line out = 1.65 + s*x over
x = -2 ... 2 C in 0.25 C steps and a noise line of 1000*s uV; each dtrange log N1 - N0 = dT/0.3125.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, text):
    path = os.path.join(HERE, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)


write("run/spec/values.csv", """row,where,value,unit,netlist
sensitivity,tt,0.29,V/°C,schematic
sensitivity,ss_cold,0.26,V/°C,schematic
sensitivity,ff_hot,0.33,V/°C,schematic
trimmed_offset,tt sample 1,5,mV,schematic
trimmed_offset,tt sample 2,1,mV,schematic
trimmed_offset,tt sample 3,3,mV,schematic
""")
write("values_garbled.csv", "row,where,value,unit,netlist\nsensitivity,tt,0.29V,V/°C,schematic\n")
write("values_noheader.csv", "sensitivity,tt,0.29,V/°C,schematic\n")
for corner, s in (("tt", 0.29), ("ss_cold", 0.26), ("ff_hot", 0.33)):
    xs = [-2 + 0.25 * i for i in range(17)]
    lines = ["Doing analysis at TEMP = 27"]
    lines += [f"sweep: Mhot {x:g} C from the null, out {1.65 + s * x:.5f} V" for x in xs]
    lines.append(f"noise estimate: out {1000 * s:.1f} uV rms, {1.0:.1f} mC rms of Mhot, 1 Hz to 100 MHz")
    write(f"run/spec/sens/{corner}/run.log", "\n".join(lines) + "\n")
    points = [f"offset {off:+d} C, dT {dt:+d} C: N1 - N0 = {round(dt / 0.3125)}"
              for off in (3, -3) for dt in (-15, -10, -5, 0, 5, 10, 15)]
    write(f"run/spec/dtrange/{corner}/command.log", "\n".join(points) + "\nrange_c = 15\n")
with open(os.path.join(HERE, "run/spec/sens/tt/run.log"), encoding="utf-8") as f:
    cut = [line for line in f.read().splitlines() if not line.startswith("sweep: Mhot 2 ")]
write("sens_cut/spec/sens/tt/run.log", "\n".join(cut) + "\n")
write("model_ok.csv", "# model records\ncorner,dt_c,dn\ntt,-1.0,-3\ntt,1.0,3\nss_cold,1.0,3\nff_hot,1.0,3\n")
write("model_no_ff.csv", "corner,dt_c,dn\ntt,1.0,3\nss_cold,1.0,3\n")
