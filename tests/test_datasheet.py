"""Tests of doc/datasheet.py's reading and summarising (not its plots: no matplotlib here).

Runs on the cases of tests/cases/datasheet (written by make_cases.py there). Exits non-zero on any
failed check. Run: python3 tests/test_datasheet.py
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet as ds  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
RUN = os.path.join(CASES, "run")
passed = failed = 0


def check(name, ok):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}")


def raises(name, fn, *args):
    try:
        fn(*args)
    except ds.InputError:
        check(name, True)
        return
    check(name + " (no error raised)", False)


# summarising: min, typ (tt), max, whatever the order of the values
vals = ds.read_values(RUN)
lo, typ, hi, corners = ds.summarize(vals["sensitivity"])
check("sensitivity min", lo == 0.26)
check("sensitivity typ is tt's", typ == 0.29)
check("sensitivity max", hi == 0.33)
check("corners in order", corners == ["tt", "ss_cold", "ff_hot"])
lo2, typ2, hi2, _ = ds.summarize(list(reversed(vals["sensitivity"])))
check("reversed order, same min, typ, max", (lo2, typ2, hi2) == (0.26, 0.29, 0.33))
lo, typ, hi, corners = ds.summarize(vals["trimmed_offset"])
check("tt samples: median 3 as typ", typ == 3)
check("tt samples: min 1, max 5", (lo, hi) == (1, 5))
check("tt samples: corner tt only", corners == ["tt"])
_, typ4, _, _ = ds.summarize([("tt sample 1", 4.0, "", ""), ("tt sample 2", 2.0, "", "")])
check("two tt samples: mean of the middle pair", typ4 == 3.0)
_, typ5, _, c5 = ds.summarize([("ss_cold", 1.0, "", ""), ("ff_hot", 2.0, "", "")])
check("no tt value: typ blank", typ5 is None and c5 == ["ss_cold", "ff_hot"])
check("corner of a sample", ds.corner_of("ss_cold sample 12") == "ss_cold")
check("no corner in a look-alike", ds.corner_of("tt_x") is None)
check("corner of a 3 sigma bound", ds.corner_of("ss_cold, 3sigma of 20 samples") == "ss_cold")

# met: within the limits, in both orders of the bounds' distance; a stretch row says so
check("met: 0.26..0.33 against min 0.25", ds.met(0.26, 0.33, {"min": 0.25}) == "yes")
check("met: 0.24..0.33 against min 0.25", ds.met(0.24, 0.33, {"min": 0.25}) == "no")
check("met: max 150 exceeded at the top only", ds.met(1, 151, {"max": 150}) == "no")
check("met: both limits, below the window", ds.met(0.1, 0.3, {"min": 0.2, "max": 0.5}) == "no")
check("met: both limits, inside", ds.met(0.28, 0.38, {"min": 0.2, "max": 0.5}) == "yes")
check("met: stretch missed", ds.met(0.26, 0.33, {"min": 0.5, "stretch": True}) == "no (stretch)")
check("met: no limit", ds.met(-3, 3, {"stretch": True}) == "no limit")

# the logs: known answers and sign
pts, vn, tn = ds.sens_sweep(RUN, "ss_cold")
check("sens: 17 points from -2 to 2", len(pts) == 17 and pts[0][0] == -2 and pts[-1][0] == 2)
slope = (pts[-1][1] - pts[0][1]) / 4
check("sens: the slope 0.26 with its sign", abs(slope - 0.26) < 1e-4)
check("sens: noise 260 uV", vn == 260.0)
d = ds.dtrange_points(RUN, "tt")
check("dtrange: 14 points", len(d) == 14)
check("dtrange: +15 C gives +48, -15 C gives -48",
      (3, 15, 48) in d and (3, -15, -48) in d and (-3, 15, 48) in d)
m = ds.model_records(os.path.join(CASES, "model_ok.csv"))
check("model: tt has two records", sorted(m["tt"]) == [(-1.0, -3.0), (1.0, 3.0)])

# missing and garbled inputs fail
raises("values: missing run", ds.read_values, os.path.join(CASES, "no_such_run"))
raises("sens: a run cut short", ds.sens_sweep, os.path.join(CASES, "sens_cut"), "tt")
raises("sens: missing corner", ds.sens_sweep, os.path.join(CASES, "sens_cut"), "ff_hot")
raises("dtrange: missing log", ds.dtrange_points, os.path.join(CASES, "sens_cut"), "tt")
raises("model: a corner missing", ds.model_records, os.path.join(CASES, "model_no_ff.csv"))
raises("model: missing file", ds.model_records, os.path.join(CASES, "no_such.csv"))


def read_values_file(path):
    """read_values on a single file placed as a run's spec/values.csv"""
    import shutil
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        os.makedirs(os.path.join(tmp, "spec"))
        shutil.copy(path, os.path.join(tmp, "spec", "values.csv"))
        return ds.read_values(tmp)


raises("values: a number with a unit glued on", read_values_file, os.path.join(CASES, "values_garbled.csv"))
raises("values: no header", read_values_file, os.path.join(CASES, "values_noheader.csv"))


# the README's results table: every row of the specification, its min and max over the corners, met,
# the netlist, the extracted blocks; a values.csv written here holds each specification row at three
# corners, and each bench two run folders whose cells.spice heads the core and the window as
# extractions (sens's second run as cells, or no cells.spice, where a case asks)
CELLS = "* The cells of bench b\n* ptd_window, extracted by Magic\n.subckt ptd_window a\n.ends\n" \
        "* ptd_core, extracted by the project\n* ptd_bias\n"


def results_of(rows_text, sens_cells=CELLS):
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        os.makedirs(os.path.join(tmp, "spec"))
        with open(os.path.join(tmp, "spec", "values.csv"), "w", encoding="utf-8") as f:
            f.write("row,where,value,unit,netlist\n" + rows_text)
        for bench in {r["figure"].split(".")[0] for r in ds.rows_in_order()}:
            for c in ("ff_hot", "tt"):
                d = os.path.join(tmp, "spec", bench, c)
                os.makedirs(d)
                text = sens_cells if (bench == "sens" and c == "tt") else CELLS
                if text is not None:
                    with open(os.path.join(d, "cells.spice"), "w", encoding="utf-8") as f:
                        f.write(text)
        return ds.results_table(tmp, "abc1234")


spec_rows = [r for r in ds.rows_in_order() if r["source"] == "specification"]
check("results: the locked limits have rows", len(spec_rows) > 5)
body = ""
for r in spec_rows:
    if r["name"] == "sensitivity":
        continue
    for c in ds.CORNERS:
        body += f"{r['name']},{c},{r.get('min', r.get('max', 1))},u,extracted\n"
sens = "sensitivity,ff_hot,0.33,V/°C,extracted\nsensitivity,tt,0.29,V/°C,schematic\nsensitivity,ss_cold,0.19,V/°C,extracted\n"
table = results_of(sens + body)
line = [x for x in table.splitlines() if x.startswith("| sensitivity |")]
check("results: one sensitivity line", len(line) == 1)
cells = [c.strip() for c in line[0].split("|")[1:-1]] if line else []
check("results: min 0.19, max 0.33 whatever the order", cells[2:4] == ["0.19", "0.33"])
check("results: 0.19 under the minimum is not met", cells[5] == "no")
check("results: both netlists named", cells[6] == "extracted and schematic")
check("results: the extracted blocks, in order, without ptd_", cells[7] == "core, window")
check("results: bench and corners", cells[8] == "sens, tt, ss_cold, ff_hot")
check("results: names its run", "(CI run of abc1234)" in table)
check("results: no project row", "| header_drop |" not in table)
table2 = results_of(sens.replace("0.19", "0.27") + body)
line2 = [x for x in table2.splitlines() if x.startswith("| sensitivity |")][0]
check("results: 0.27..0.33 is met", line2.split("|")[6].strip() == "yes")
raises("results: a specification row missing", results_of, body)
check("limit: both bounds", ds.limit_text({"min": 0.2, "max": 0.5}) == "≥ 0.2 and ≤ 0.5")
check("limit: none, sampled", ds.limit_text({"samples": 20}) == "reported, 20 samples")
check("limit: stretch, sampled with its statistic",
      ds.limit_text({"min": 0.5, "stretch": True, "samples": 20, "statistic": "3sigma"}) == "≥ 0.5 (stretch), 20 samples (3sigma)")
raises("results: README without its markers", ds.replace_block, "no markers here", "results table", "x", "README.md")
check("replace_block: the part between the markers", ds.replace_block("a<!-- t: x -->old<!-- end of t -->b", "t", "NEW", "f") == "aNEWb")
raises("results: a value without its netlist", results_of, sens.replace(",extracted\n", ",\n", 1) + body)
raises("results: a run without its cells.spice", results_of, sens + body, None)
raises("results: two runs with different extracted blocks", results_of, sens + body,
       CELLS.replace("ptd_core, extracted by the project", "ptd_core"))
raises("results: the same count of other blocks", results_of, sens + body,
       CELLS.replace("ptd_window, extracted by Magic", "ptd_window").replace("* ptd_bias", "* ptd_bias, extracted by Magic"))
check("results: 'extracted by' in a comment's middle does not count",
      ds.EXTRACTED.findall("* see ptd_core, extracted by Magic, below\n") == [])

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
