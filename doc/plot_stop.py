#!/usr/bin/env python3
"""Plot of a whole-circuit run around a 'timestep too small' stop, for doc/failures.md.

Usage: plot_stop.py RUN.raw OUT.png T0_US T1_US NODE [NODE ...]

RUN.raw is an ngspice binary raw file written with `write` after the stop (node names as
ngspice prints them, e.g. v(xtop.pos3_a)); the window T0..T1 is in us. The top panel shows
the nodes, the bottom one the accepted time steps, so the stop and the steps that led to it
show together. Writes one small PNG (about 30 kB); doc/plots/calib_ss_cold_hi_stop.png was
made by it from the run named in doc/failures.md.
"""
import struct
import sys


def read_raw(path):
    """Names and rows of a binary ngspice raw file (real, one plot). Fails on a file without its
    header lines or Binary: section, on complex data, on fewer than two points, and on a data
    section whose length is not No. Points x No. Variables doubles."""
    names, nvars, npoints = [], None, None
    with open(path, "rb") as f:
        while True:
            line = f.readline()
            if not line:
                raise SystemExit(f"plot_stop: {path}: no Binary: section")
            line = line.decode("latin1")
            if line.startswith("No. Variables:"):
                nvars = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npoints = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise SystemExit(f"plot_stop: {path}: complex data")
            elif line.startswith("Variables:"):
                if nvars is None:
                    raise SystemExit(f"plot_stop: {path}: Variables: before No. Variables:")
                for _ in range(nvars):
                    names.append(f.readline().decode("latin1").split()[1])
            elif line.startswith("Binary:"):
                if nvars is None or npoints is None or len(names) != nvars:
                    raise SystemExit(f"plot_stop: {path}: header incomplete")
                data = f.read()
                if len(data) != 8 * nvars * npoints:
                    raise SystemExit(f"plot_stop: {path}: {len(data)} bytes of data, "
                                     f"{8 * nvars * npoints} expected")
                if npoints < 2:
                    raise SystemExit(f"plot_stop: {path}: fewer than two points")
                vals = struct.unpack(f"<{nvars * npoints}d", data)
                return names, [vals[k * nvars:(k + 1) * nvars] for k in range(npoints)]


def window(names, rows, t0, t1, nodes):
    """The points between t0 and t1 (us): times after t0 in ns, each node's values, and the
    step that led to each point (s). Fails on a node not in the file or fewer than two points."""
    missing = [n for n in nodes if n not in names]
    if missing:
        raise SystemExit(f"plot_stop: not in the file: {' '.join(missing)}")
    keep = [k for k, r in enumerate(rows) if t0 <= r[0] * 1e6 <= t1]
    if len(keep) < 2:
        raise SystemExit(f"plot_stop: fewer than two points between {t0} and {t1} us")
    x = [(rows[k][0] * 1e6 - t0) * 1e3 for k in keep]
    ys = {n: [rows[k][names.index(n)] for k in keep] for n in nodes}
    steps = [(x[i], rows[k][0] - rows[k - 1][0]) for i, k in enumerate(keep) if k > 0]
    return x, ys, steps


def main(argv):
    if len(argv) < 6:
        print(__doc__)
        return 2
    raw, png, t0, t1, nodes = argv[1], argv[2], float(argv[3]), float(argv[4]), argv[5:]
    names, rows = read_raw(raw)
    x, ys, steps = window(names, rows, t0, t1, nodes)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=80, sharex=True,
                               gridspec_kw={"height_ratios": [2, 1]})
    for n in nodes:
        a.plot(x, ys[n], marker=".", ms=3, lw=1, label=n)
    a.set_ylabel("V")
    a.legend(fontsize=7, loc="best")
    a.grid(alpha=0.3)
    b.semilogy([p[0] for p in steps], [p[1] for p in steps], ".", ms=4)
    b.set_ylabel("step (s)")
    b.set_xlabel(f"time after {t0:g} us (ns)")
    b.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
