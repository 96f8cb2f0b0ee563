"""Unit tests of layout/rule_lub.py and layout/rule_widemetal.py on layouts drawn here.

Run with $PYTHON_EXE from the project's root; the layouts go to build/tests/layout_rules/.
"""
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "tests", "layout_rules")
LUB = os.path.join(ROOT, "layout", "rule_lub.py")
WIDE = os.path.join(ROOT, "layout", "rule_widemetal.py")
os.makedirs(OUT, exist_ok=True)

# the kit's numbers (sg13g2.lyp), written out here so that a wrong lookup in the scripts shows
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
         "TM2": (134, 0)}
# a side of the wide line (or of the tie) as a rotation of the case drawn with it on the left
SIDES = {"left": db.DTrans.R0, "right": db.DTrans.M90, "below": db.DTrans.R90,
         "above": db.DTrans.R270}

passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
        print(f"pass  {name}")
    else:
        failed += 1
        print(f"FAIL  {name}" + (f"\n      {detail}" if detail else ""))


def draw(name, shapes, side="left"):
    """Writes shapes [(layer, x0, y0, x1, y1) in um] into build/, turned to the side."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    turn = SIDES[side]
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(turn * db.DBox(x0, y0, x1, y1))
    path = os.path.join(OUT, name + ".gds")
    layout.write(path)
    return path


def run(script, *args, env=None):
    """(exit code, figures, output)"""
    proc = subprocess.run([sys.executable, script, *args], capture_output=True, text=True,
                          timeout=120, env=env)
    figures = {}
    for line in proc.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return proc.returncode, figures, proc.stdout + proc.stderr


# --- wide metal ------------------------------------------------------------------------------
# rule, layer, wider than, run over, space, narrow line's width (um)
RULES = [("M1_e", "M1", 0.30, 1.0, 0.22, 0.16),
         ("M1_f", "M1", 10.0, 10.0, 0.60, 0.16)]
for n in range(2, 6):
    RULES += [(f"M{n}_e", f"M{n}", 0.39, 1.0, 0.24, 0.20),
              (f"M{n}_f", f"M{n}", 10.0, 10.0, 0.60, 0.20)]
RULES.append(("TM2_bR", "TM2", 5.0, 50.0, 5.0, 2.0))


def pair(layer, wide, narrow, space, run, wide_run=None):
    """A wide line at x < 0 and a narrow one space to its right, side by side over run."""
    length = wide_run if wide_run is not None else run + 2.0
    return [(layer, -wide, 0.0, 0.0, length),
            (layer, space, 1.0, space + narrow, 1.0 + run)]


for rule, metal, width, run_over, space, narrow in RULES:
    layer = METAL[metal]
    wide = round(width + 0.2 if width < 1 else width + 0.5, 3)
    run_len = run_over + 1.0
    for side in SIDES:
        tag = f"{rule}_{side}"
        path = draw(tag + "_pass", pair(layer, wide, narrow, space, run_len), side)
        rc, fig, out = run(WIDE, path)
        check(f"{rule}: space {space} beside a {wide} um line on the {side} passes",
              rc == 0 and fig.get("widemetal_violations") == 0, out)

        path = draw(tag + "_fail", pair(layer, wide, narrow, round(space - 0.01, 3), run_len), side)
        rc, fig, out = run(WIDE, path)
        found = re.findall(r"space (\S+) um < \S+ um over a run of (\S+) um", out)
        check(f"{rule}: space {space - 0.01:.2f} beside a {wide} um line on the {side} fails",
              rc == 1 and fig.get(f"widemetal_{rule}") == 1 and fig.get("widemetal_violations") == 1
              and found == [(f"{space - 0.01:.3f}", f"{run_len:.3f}")], out)

    # the run: equal to the limit passes, 0.01 um over it fails
    tight = round(space - 0.01, 3)
    path = draw(f"{rule}_run_at", pair(layer, wide, narrow, tight, run_over))
    rc, fig, out = run(WIDE, path)
    check(f"{rule}: a run of exactly {run_over} um passes", rc == 0, out)
    path = draw(f"{rule}_run_over", pair(layer, wide, narrow, tight, run_over + 0.01), "above")
    rc, fig, out = run(WIDE, path)
    check(f"{rule}: a run of {run_over + 0.01:.2f} um fails", rc == 1 and fig.get(f"widemetal_{rule}") == 1, out)

    # the width: a line exactly as wide as the limit is not wide; 0.01 um more is
    path = draw(f"{rule}_width_at", pair(layer, width, narrow, tight, run_len), "right")
    rc, fig, out = run(WIDE, path)
    check(f"{rule}: a line exactly {width} um wide is not wide", fig.get(f"widemetal_{rule}") == 0, out)
    path = draw(f"{rule}_width_over", pair(layer, width + 0.01, narrow, tight, run_len), "below")
    rc, fig, out = run(WIDE, path)
    check(f"{rule}: a line {width + 0.01:.2f} um wide is", rc == 1 and fig.get(f"widemetal_{rule}") == 1, out)

# two wide lines facing each other are one space, seen from both sides
path = draw("M2_two_wide", [(METAL["M2"], -1.0, 0.0, 0.0, 3.0), (METAL["M2"], 0.23, 0.0, 1.23, 3.0)])
rc, fig, out = run(WIDE, path)
check("M2.e: two wide lines 0.23 apart are one violation", rc == 1 and fig.get("widemetal_violations") == 1, out)

# a notch inside one wide line counts as a space too, as in the kit
path = draw("M3_notch", [(METAL["M3"], 0.0, 0.0, 1.0, 3.0), (METAL["M3"], 1.0, 0.0, 1.43, 0.2),
                         (METAL["M3"], 1.23, 0.2, 1.43, 3.0)])
rc, fig, out = run(WIDE, path)
check("M3.e: a 0.23 um notch beside the wide part fails", rc == 1 and fig.get("widemetal_M3_e") == 1, out)

# the layers are told apart: a wide Metal1 line beside a narrow Metal2 one is no space
path = draw("M1_M2_apart", [(METAL["M1"], -1.0, 0.0, 0.0, 3.0), (METAL["M2"], 0.05, 0.5, 0.25, 2.5)])
rc, fig, out = run(WIDE, path)
check("Metal1 beside Metal2 is no space", rc == 0 and fig.get("widemetal_violations") == 0, out)

# an inductor's TopMetal2 is not a wide line for TM2.bR (as in the kit)
path = draw("TM2_inductor", pair(METAL["TM2"], 6.0, 2.0, 4.99, 51.0) + [((27, 0), -7.0, -1.0, 0.0, 54.0)])
rc, fig, out = run(WIDE, path)
check("TM2.bR: a wide line under IND is not checked", rc == 0, out)

# --- LU.b --------------------------------------------------------------------------------------
TIE = [(ACTIV, -1.0, 0.0, 0.0, 1.0), (PSD, -1.2, -0.2, 0.2, 1.2)]


def nplus(x0, x1, y0=0.0, y1=1.0):
    return [(ACTIV, x0, y0, x1, y1)]


for side in SIDES:
    for far, ok in ((19.99, True), (20.01, False)):
        # N+ from 1 um up to far from the tie's edge, square to it
        path = draw(f"lub_{side}_{far}", TIE + nplus(1.0, far), side)
        rc, fig, out = run(LUB, path)
        worst = fig.get("lub_worst_um", -1)
        check(f"LU.b: N+ reaching {far} um, the tie on its {side}, {'passes' if ok else 'fails'}",
              rc == (0 if ok else 1) and fig.get("lub_violations") == (0 if ok else 1)
              and abs(worst - far) <= 0.002, out)

# a far corner on the diagonal: Euclidean, not the kit's octagon nor a square,
# and at a slope of 1 in 2, between the disc's corners
for dx, dy, ok in ((14.13, 14.13, True), (14.15, 14.15, False), (17.88, 8.94, True),
                   (17.90, 8.95, False)):
    path = draw(f"lub_corner_{dx}_{dy}", TIE + nplus(1.0, dx, 1.0 + 1.0, 1.0 + dy))
    rc, fig, out = run(LUB, path)
    expect = (dx ** 2 + dy ** 2) ** 0.5
    check(f"LU.b: a corner {expect:.3f} um away at ({dx}, {dy}) {'passes' if ok else 'fails'}",
          rc == (0 if ok else 1) and abs(fig.get("lub_worst_um", -1) - expect) <= 0.003, out)

# every point counts: an N+ strip from 5 to 25 um fails though one end is near the tie
path = draw("lub_long", TIE + nplus(5.0, 25.0))
rc, fig, out = run(LUB, path)
check("LU.b: a strip reaching 25 um fails though its near end is 5 um from the tie",
      rc == 1 and abs(fig.get("lub_worst_um", -1) - 25.0) <= 0.002
      and re.search(r"beyond 20 um in \(20\.\d+, 0\.000; 25\.000, 1\.000\)", out) is not None, out)

# the worst of two, in both orders
for name, left, right in (("near_left", 5.0, 15.0), ("near_right", 15.0, 5.0)):
    shapes = [(ACTIV, -0.5, 0.0, 0.5, 1.0), (PSD, -0.7, -0.2, 0.7, 1.2)]
    shapes += nplus(-left - 1.0, -left) + nplus(right, right + 1.0)
    path = draw(f"lub_{name}", shapes)
    rc, fig, out = run(LUB, path)
    check(f"LU.b: N+ reaching {left + 0.5} and {right + 0.5} um: worst {max(left, right) + 0.5}",
          rc == 0 and abs(fig.get("lub_worst_um", -1) - (max(left, right) + 0.5)) <= 0.002, out)

# N+ in an NWell is no N+ area; P+ in an NWell is no tie; pSD over Activ is no N+
path = draw("lub_nwell", TIE + nplus(30.0, 32.0) + [(NWELL, 29.0, -1.0, 33.0, 2.0)])
rc, fig, out = run(LUB, path)
check("LU.b: N+ inside NWell is not checked", rc == 0 and fig.get("lub_nplus_areas") == 0, out)
path = draw("lub_ptap_in_nwell", TIE + nplus(30.0, 32.0) + [(ACTIV, 40.0, 0.0, 41.0, 1.0),
            (PSD, 39.8, -0.2, 41.2, 1.2), (NWELL, 39.0, -1.0, 42.0, 2.0)])
rc, fig, out = run(LUB, path)
check("LU.b: P+ inside NWell is no tie", rc == 1 and fig.get("lub_ties") == 1
      and abs(fig.get("lub_worst_um", -1) - 32.0) <= 0.002, out)
path = draw("lub_all_psd", TIE + nplus(30.0, 32.0) + [(PSD, 29.8, -0.2, 32.2, 1.2)])
rc, fig, out = run(LUB, path)
check("LU.b: Activ under pSD is a tie, not N+", rc == 0 and fig.get("lub_ties") == 2
      and fig.get("lub_nplus_areas") == 0, out)

# no tie at all
path = draw("lub_no_tie", nplus(0.0, 1.0))
rc, fig, out = run(LUB, path)
check("LU.b: N+ with no tie fails", rc == 1 and fig.get("lub_violations") == 1, out)

# --- inputs that can't be used -----------------------------------------------------------------
garbled = os.path.join(OUT, "garbled.gds")
with open(garbled, "w") as f:
    f.write("this is not a GDS file\n" * 20)
good = os.path.join(OUT, "lub_left_19.99.gds")
two = db.Layout()
two.create_cell("one")
two.create_cell("other")
two_path = os.path.join(OUT, "two_tops.gds")
two.write(two_path)
empty_path = os.path.join(OUT, "no_cell.gds")
db.Layout().write(empty_path)
for name, script in (("rule_lub", LUB), ("rule_widemetal", WIDE)):
    for what, args in (("a missing GDS", [os.path.join(OUT, "missing.gds")]),
                       ("a garbled file", [garbled]),
                       ("a missing layer table", [good, "--lyp", os.path.join(OUT, "missing.lyp")]),
                       ("a garbled layer table", [good, "--lyp", garbled]),
                       ("a top cell that is not there", [good, "--top", "nosuch"]),
                       ("two top cells", [two_path]),
                       ("a GDS with no cell", [empty_path]),
                       ("no GDS named", [])):
        rc, fig, out = run(script, *args)
        check(f"{name}: {what} fails", rc == 2 and "error" in out and not fig, out)
    no_kit = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    rc, fig, out = run(script, good, env=no_kit)
    check(f"{name}: no PDK_ROOT (no layer table) fails", rc == 2 and "PDK_ROOT" in out and not fig, out)

print(f"layout rules: {passed} checks passed, {failed} failed")
sys.exit(1 if failed else 0)
