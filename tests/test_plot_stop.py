"""Tests of doc/plot_stop.py's raw-file reader and time window (not its plot: no matplotlib here).

Each case is a small binary raw file that this test writes into a temporary folder, in the layout
ngspice's `write` gives (header lines, then No. Points x No. Variables little-endian doubles).
Exits non-zero on any failed check. Run: python3 tests/test_plot_stop.py
"""
import os
import struct
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_stop as ps  # noqa: E402

passed = failed = 0


def check(name, ok):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}")


def fails(name, fn, *args):
    try:
        fn(*args)
    except SystemExit:
        check(name, True)
        return
    check(name + " (no failure)", False)


def raw(path, names, rows, flags="real", points=None, cut=0, header=True):
    """Write a binary raw file; points overrides No. Points, cut drops bytes at the end."""
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}"]
    lines.append(f"No. Variables: {len(names)}")
    lines.append(f"No. Points: {len(rows) if points is None else points}")
    lines.append("Variables:")
    lines += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(r)}d", *r) for r in rows)
    with open(path, "wb") as f:
        if header:
            f.write(("\n".join(lines) + "\nBinary:\n").encode())
        f.write(data[:len(data) - cut] if cut else data)
    return path


tmp = tempfile.mkdtemp(prefix="plot_stop_")
names = ["time", "v(a)", "v(b)"]
# time in s: 10, 11, 12.5, 12.75 and 20 us; v(a) rises, v(b) falls, so a swap shows
rows = [(10e-6, 0.0, 3.0), (11e-6, 0.5, 2.0), (12.5e-6, 1.0, 1.0), (12.75e-6, 1.5, 0.5),
        (20e-6, 2.0, 0.0)]
good = raw(os.path.join(tmp, "good.raw"), names, rows)

n, r = ps.read_raw(good)
check("names in file order", n == names)
check("five points", len(r) == 5)
check("values of point 3", tuple(r[2]) == (12.5e-6, 1.0, 1.0))
check("v(a) is column 1, v(b) column 2", r[1][1] == 0.5 and r[1][2] == 2.0)

x, ys, steps = ps.window(n, r, 11.0, 13.0, ["v(b)", "v(a)"])
check("window keeps 11, 12.5 and 12.75 us", len(x) == 3)
check("times after t0 in ns", [round(v, 6) for v in x] == [0.0, 1500.0, 1750.0])
check("each node its own column", ys["v(a)"] == [0.5, 1.0, 1.5] and ys["v(b)"] == [2.0, 1.0, 0.5])
check("steps into each point, in s",
      [round(s * 1e9, 6) for _, s in steps] == [1000.0, 1500.0, 250.0])
check("steps placed at their point", [round(p, 6) for p, _ in steps] == [0.0, 1500.0, 1750.0])
x0, _, st0 = ps.window(n, r, 10.0, 11.0, ["v(a)"])
check("a window from the first point has no step before it", len(x0) == 2 and len(st0) == 1)

fails("a node not in the file", ps.window, n, r, 10.0, 20.0, ["v(c)"])
fails("one point in the window", ps.window, n, r, 13.0, 19.0, ["v(a)"])
fails("no Binary: section", ps.read_raw, raw(os.path.join(tmp, "nobin.raw"), names, rows,
                                             header=False))
fails("complex data", ps.read_raw, raw(os.path.join(tmp, "cplx.raw"), names, rows,
                                       flags="complex"))
fails("data cut short by 4 bytes", ps.read_raw, raw(os.path.join(tmp, "cut.raw"), names, rows,
                                                    cut=4))
fails("No. Points larger than the data", ps.read_raw,
      raw(os.path.join(tmp, "more.raw"), names, rows, points=6))
fails("one point only", ps.read_raw, raw(os.path.join(tmp, "one.raw"), names, rows[:1]))
empty = os.path.join(tmp, "empty.raw")
open(empty, "wb").close()
fails("an empty file", ps.read_raw, empty)

for f in os.listdir(tmp):
    os.remove(os.path.join(tmp, f))
os.rmdir(tmp)
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
