#!/usr/bin/env python3
"""Plot of a whole-circuit run around a 'timestep too small' stop, for doc/failures.md.

Usage: plot_stop.py RUN.raw OUT.png T0_US T1_US NODE [NODE ...]

RUN.raw is an ngspice binary raw file written with `write` after the stop (node names as
ngspice prints them, e.g. v(xtop.pos3_a)); the window T0..T1 is in us. The top panel shows
the nodes, the bottom one the accepted time steps, so the stop and the steps that led to it
show together. Writes one small PNG (about 30 kB); doc/plots/calib_ss_cold_hi_stop.png was
made by it from the run named in doc/failures.md.
"""
import sys

import numpy as np


def read_raw(path):
    """Names and data of a binary ngspice raw file (real, one plot)."""
    names, nvars = [], None
    with open(path, "rb") as f:
        while True:
            line = f.readline()
            if not line:
                raise SystemExit(f"plot_stop: {path}: no Binary: section")
            line = line.decode("latin1")
            if line.startswith("No. Variables:"):
                nvars = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise SystemExit(f"plot_stop: {path}: complex data")
            elif line.startswith("Variables:"):
                for _ in range(nvars):
                    names.append(f.readline().decode("latin1").split()[1])
            elif line.startswith("Binary:"):
                data = np.frombuffer(f.read(), dtype=np.float64)
                rows = len(data) // nvars
                if rows < 2:
                    raise SystemExit(f"plot_stop: {path}: fewer than two points")
                return names, data[: rows * nvars].reshape(rows, nvars)


def main(argv):
    if len(argv) < 6:
        print(__doc__)
        return 2
    raw, png, t0, t1, nodes = argv[1], argv[2], float(argv[3]), float(argv[4]), argv[5:]
    names, d = read_raw(raw)
    missing = [n for n in nodes if n not in names]
    if missing:
        print(f"plot_stop: not in {raw}: {' '.join(missing)}")
        return 1
    t = d[:, 0] * 1e6
    keep = (t >= t0) & (t <= t1)
    x = (t - t0) * 1e3
    if keep.sum() < 2:
        print(f"plot_stop: fewer than two points between {t0} and {t1} us")
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=80, sharex=True,
                               gridspec_kw={"height_ratios": [2, 1]})
    for n in nodes:
        a.plot(x[keep], d[keep, names.index(n)], marker=".", ms=3, lw=1, label=n)
    a.set_ylabel("V")
    a.legend(fontsize=7, loc="best")
    a.grid(alpha=0.3)
    steps = np.diff(d[:, 0])
    b.semilogy(x[1:][keep[1:]], steps[keep[1:]], ".", ms=4)
    b.set_ylabel("step (s)")
    b.set_xlabel(f"time after {t0:g} us (ns)")
    b.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
