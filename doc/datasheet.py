"""Writes the datasheet's electrical table and plots from one CI run of signoff/prithermdiff.toml.

Usage: python doc/datasheet.py RUN MODEL_RECORDS
  RUN            build/signoff/prithermdiff of a finished `signoff run` (report.json, spec/values.csv,
                 spec/sens/CORNER/run.log, spec/dtrange/CORNER/command.log)
  MODEL_RECORDS  the model's full-linearity records (doc/model/linearity.csv: corner, dt_c, dn)

It replaces the block between the two 'electrical table' markers of doc/datasheet.md, the block
between the 'results table' markers of README.md (the specification's rows only), and writes
doc/plots/out_vs_dt.png, dn_vs_dt.png and trim_residual.png. Every input must be there and parse:
a missing file, a corner without its lines or a row without values stops it (exit 1).
`make datasheet RUN=...` runs it (matplotlib in a virtual environment of the build).
"""
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class InputError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    with open(path, encoding="utf-8") as f:
        return f.read()


def rows_in_order():
    """Every [[spec]] row of the locked limits and of the project's configuration, in order."""
    rows = []
    for name in ("signoff/prithermdiff.limits.toml", "signoff/prithermdiff.toml"):
        data = tomllib.loads(read_text(os.path.join(ROOT, name)))
        for r in data.get("spec", []):
            r = dict(r)
            r["source"] = "specification" if "limits" in name else "project"
            rows.append(r)
    return rows


def read_values(run):
    """values.csv: row -> list of (where, value, unit, netlist)."""
    out = {}
    text = read_text(os.path.join(run, "spec", "values.csv"))
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise InputError("values.csv has no header row, where, value, unit")
    for line in reader:
        try:
            v = float(line["value"])
        except (TypeError, ValueError):
            raise InputError(f"values.csv: row {line.get('row')!r} has the value {line.get('value')!r}")
        out.setdefault(line["row"], []).append((line["where"], v, line["unit"], line.get("netlist", "")))
    return out


def corner_of(where):
    for c in CORNERS:
        if where == c or where.startswith(c + " ") or where.startswith(c + ","):
            return c
    return None


def met(lo, hi, row):
    """whether every value of a row lies within its limits: 'yes', 'no', or 'no limit' for a row that
    is only reported; a stretch row says so"""
    if "min" not in row and "max" not in row:
        return "no limit"
    ok = ("min" not in row or lo >= row["min"]) and ("max" not in row or hi <= row["max"])
    word = "yes" if ok else "no"
    return f"{word} (stretch)" if row.get("stretch") else word


def fmt(v):
    if v is None:
        return ""
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 100:
        return f"{v:.1f}"
    if a >= 1:
        return f"{v:.3g}" if a < 10 else f"{v:.1f}"
    return f"{v:.3g}"


def summarize(values):
    """min, typ and max over the corners: typ is tt's value (the median of tt's samples)."""
    vals = [v for _, v, _, _ in values]
    tt = sorted(v for w, v, _, _ in values if corner_of(w) == "tt")
    typ = None
    if tt:
        n = len(tt)
        typ = tt[n // 2] if n % 2 else 0.5 * (tt[n // 2 - 1] + tt[n // 2])
    corners = sorted({corner_of(w) for w, _, _, _ in values if corner_of(w)}, key=CORNERS.index)
    return min(vals), typ, max(vals), corners


def limit_text(r):
    """a row's limit as the tables print it: its bounds or 'reported', whether it is a stretch
    row, and its samples with their statistic"""
    bounds = ([f"≥ {r['min']}"] if "min" in r else []) + ([f"≤ {r['max']}"] if "max" in r else [])
    lim = " and ".join(bounds) or "reported"
    if r.get("stretch"):
        lim += " (stretch)"
    if "samples" in r:
        lim += f", {r['samples']} samples" + (f" ({r['statistic']})" if "statistic" in r else "")
    return lim


def electrical_table(run, commit):
    rows = rows_in_order()
    values = read_values(run)
    lines = [
        f"<!-- electrical table: written by doc/datasheet.py from the CI run of {commit}; do not edit -->",
        "",
        f"From the CI run of commit {commit} (`.ci/run` on a clean clone): ptd_core as its extracted layout,"
        " the other leaves as schematics with estimated wire loads, the logic as RTL in d_cosim"
        " (the power bench's second run: its synthesised cells). Min and max are over every value of the"
        " three corners (tt, ss_cold, ff_hot) and their samples; typ is tt's value, or the median of tt's"
        " samples; for a row judged on mean ± 3 sigma, min and max are the worst bounds and typ is tt's mean."
        " A blank typ means the row is measured at other corners only. Met compares min and max with the"
        " limit; a stretch row is a goal beyond the specification's limits.",
        "",
        "| row | figure | limit | min | typ | max | unit | met | corners | source |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    for r in rows:
        name = r["name"]
        lim = limit_text(r)
        if name not in values:
            missing.append(name)
            lines.append(f"| {name} | {r['figure']} | {lim} | | | | {r.get('unit', '')} | not measured | | {r['source']} |")
            continue
        lo, typ, hi, corners = summarize(values[name])
        lines.append(f"| {name} | {r['figure']} | {lim} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} |"
                     f" {r.get('unit', '')} | {met(lo, hi, r)} | {', '.join(corners)} | {r['source']} |")
    lines.append("")
    if missing:
        lines.append("Not measured in that run: " + ", ".join(missing) + ".")
    else:
        lines.append("Every row was measured in that run.")
    lines.append("<!-- end of electrical table -->")
    return "\n".join(lines)


def view_of(values):
    """'extracted' or 'schematic' when every value of a row ran on that netlist, else both names"""
    views = sorted({n for _, _, _, n in values})
    if not views or "" in views:
        raise InputError("a value without its netlist (extracted or schematic)")
    return " and ".join(views)


EXTRACTED = re.compile(r"^\* (\w+), extracted by (?:Magic|the project)$", re.M)


def extracted_blocks(run, bench):
    """the drawn blocks that ran as their extraction in a bench: the cells that each run folder's
    cells.spice (signoff's copy of the cells it gave the run) heads 'extracted by Magic' or 'by the
    project', without their ptd_ prefix, or 'none'. Every run folder must hold its cells.spice, and
    every run of the bench must name the same blocks."""
    bdir = os.path.join(run, "spec", bench)
    if not os.path.isdir(bdir):
        raise InputError(f"{bdir} is missing")
    found = None
    first = None
    for name in sorted(os.listdir(bdir)):
        rdir = os.path.join(bdir, name)
        if not os.path.isdir(rdir):
            continue
        blocks = sorted(set(EXTRACTED.findall(read_text(os.path.join(rdir, "cells.spice")))))
        if found is None:
            found, first = blocks, name
        elif blocks != found:
            raise InputError(f"{bench}: runs {first} and {name} ran different extracted blocks")
    if found is None:
        raise InputError(f"{bdir} holds no run")
    return ", ".join(b.removeprefix("ptd_") for b in found) or "none"


def results_table(run, commit):
    """the README's table: each row of the specification (the locked limits) with its worst figures
    over the corners and samples, whether it is met, the netlist it ran on, the drawn blocks that ran
    as their extraction, and its bench"""
    values = read_values(run)
    lines = [
        f"<!-- results table: written by doc/datasheet.py from the CI run of {commit}; do not edit -->",
        "",
        "| row | limit | min | max | unit | met | netlist | extracted | bench, corners |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows_in_order():
        if r["source"] != "specification":
            continue
        name = r["name"]
        if name not in values:
            raise InputError(f"values.csv has no {name} row")
        lo, _, hi, corners = summarize(values[name])
        bench = r["figure"].split(".")[0]
        lines.append(f"| {name} | {limit_text(r)} | {fmt(lo)} | {fmt(hi)} | {r.get('unit', '')} |"
                     f" {met(lo, hi, r)} | {view_of(values[name])} | {extracted_blocks(run, bench)} |"
                     f" {bench}, {', '.join(corners)} |")
    lines += ["", f"(CI run of {commit})", "<!-- end of results table -->"]
    return "\n".join(lines)


def replace_block(text, tag, block, name):
    """text with the part between '<!-- tag' and '<!-- end of tag -->' replaced by block"""
    start = text.find(f"<!-- {tag}")
    end = text.find(f"<!-- end of {tag} -->")
    if start < 0 or end < start:
        raise InputError(f"{name} has no {tag} markers")
    return text[:start] + block + text[end + len(f"<!-- end of {tag} -->"):]


SWEEP = re.compile(r"^sweep: Mhot (-?[0-9.]+) C from the null, out ([-0-9.eE+]+) V$")
NOISE = re.compile(r"^noise estimate: out ([-0-9.eE+]+) uV rms, ([-0-9.eE+]+) mC rms of Mhot")
DTR = re.compile(r"^offset ([+-][0-9]+) C, dT ([+-][0-9]+) C: N1 - N0 = (-?[0-9]+)$")


def sens_sweep(run, corner):
    text = read_text(os.path.join(run, "spec", "sens", corner, "run.log"))
    pts = [(float(m.group(1)), float(m.group(2))) for m in map(SWEEP.match, text.splitlines()) if m]
    if len(pts) != 17:
        raise InputError(f"sens at {corner}: {len(pts)} sweep lines, not 17")
    noise = [m for m in map(NOISE.match, text.splitlines()) if m]
    if len(noise) != 1:
        raise InputError(f"sens at {corner}: {len(noise)} noise lines, not 1")
    return pts, float(noise[0].group(1)), float(noise[0].group(2))


def dtrange_points(run, corner):
    text = read_text(os.path.join(run, "spec", "dtrange", corner, "command.log"))
    pts = [(int(m.group(1)), int(m.group(2)), int(m.group(3))) for m in map(DTR.match, text.splitlines()) if m]
    if len(pts) != 14:
        raise InputError(f"dtrange at {corner}: {len(pts)} points, not 14")
    return pts


def model_records(path):
    text = read_text(path)
    out = {}
    reader = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
    if reader.fieldnames is None or not {"corner", "dt_c", "dn"} <= set(reader.fieldnames):
        raise InputError(f"{path} has no header corner, dt_c, dn")
    for line in reader:
        try:
            out.setdefault(line["corner"], []).append((float(line["dt_c"]), float(line["dn"])))
        except (TypeError, ValueError):
            raise InputError(f"{path}: a line does not parse: {line}")
    for c in CORNERS:
        if not out.get(c):
            raise InputError(f"{path} has no records at {c}")
    return out


def plots(run, model_path, commit, plt):
    os.makedirs(os.path.join(ROOT, "doc", "plots"), exist_ok=True)
    colours = {"tt": "#1565c0", "ss_cold": "#2e7d32", "ff_hot": "#c62828"}
    noise = {}

    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for c in CORNERS:
        pts, vn, tn = sens_sweep(run, c)
        noise[c] = (vn, tn)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, color=colours[c], label=c)
    ax.set_xlabel("Mhot's temperature from the null at the trim code (°C)")
    ax.set_ylabel("out (V)")
    ax.set_title(f"Output node, extracted core (CI run of {commit}, sens)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "out_vs_dt.png"))
    plt.close(fig)

    model = model_records(model_path)
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for c in CORNERS:
        m = sorted(model[c])
        ax.plot([p[0] for p in m], [p[1] for p in m], "-", lw=1, color=colours[c], label=f"model, {c}")
        pts = dtrange_points(run, c)
        ax.plot([p[1] for p in pts if p[0] == 3], [p[2] for p in pts if p[0] == 3], "o", ms=4,
                mfc="none", color=colours[c], label=f"transistors, {c}")
    ax.set_xlabel("ΔT, Mhot over Mref, about a +3 °C offset (°C)")
    ax.set_ylabel("N1 − N0 (LSB)")
    ax.set_title(f"Digital ΔT: model records, transistors (CI run of {commit}, dtrange)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "dn_vs_dt.png"))
    plt.close(fig)

    values = read_values(run)
    if "trimmed_offset" not in values:
        raise InputError("values.csv has no trimmed_offset row")
    fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=110)
    for i, c in enumerate(CORNERS):
        v = [x for w, x, _, _ in values["trimmed_offset"] if corner_of(w) == c]
        if len(v) != 20:
            raise InputError(f"trimmed_offset at {c}: {len(v)} samples, not 20")
        ax.plot([i + 0.03 * (k - 10) for k in range(20)], v, "o", ms=4, color=colours[c])
    ax.axhline(150, color="k", lw=0.8, ls="--")
    ax.text(2.45, 150, " limit", va="center", fontsize=8)
    ax.set_xticks(range(3), CORNERS)
    ax.set_ylabel("|out − VREF| after trim (mV)")
    ax.set_title(f"Trimmed residual, 20 mismatch samples (CI run of {commit}, trim)", fontsize=9)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "trim_residual.png"))
    plt.close(fig)
    return noise


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    run, model_path = argv[1], argv[2]
    try:
        report = json.loads(read_text(os.path.join(run, "report.json")))
        clone = os.path.normpath(os.path.join(run, "..", "..", ".."))
        git = subprocess.run(["git", "-C", clone, "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True)
        commit = git.stdout.strip()
        if git.returncode or not commit:
            raise InputError(f"{clone} is not the git clone that the run was made in")
        table = electrical_table(run, commit)
        results = results_table(run, commit)
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        noise = plots(run, model_path, commit, plt)
    except (InputError, json.JSONDecodeError, tomllib.TOMLDecodeError) as e:
        print(f"datasheet: {e}")
        return 1
    noise_lines = [
        f"<!-- noise table: written by doc/datasheet.py from the CI run of {commit}; do not edit -->",
        "",
        "| corner | out, 1 Hz to 100 MHz (µV rms) | referred to Mhot (m°C rms) |",
        "|---|---|---|",
    ]
    for c in CORNERS:
        vn, tn = noise[c]
        noise_lines.append(f"| {c} | {vn:.0f} | {tn:.1f} |")
    noise_lines += ["", f"(sens bench, CI run of {commit})", "<!-- end of noise table -->"]
    try:
        path = os.path.join(ROOT, "doc", "datasheet.md")
        text = replace_block(read_text(path), "electrical table", table, "doc/datasheet.md")
        text = replace_block(text, "noise table", "\n".join(noise_lines), "doc/datasheet.md")
        readme = os.path.join(ROOT, "README.md")
        rtext = replace_block(read_text(readme), "results table", results, "README.md")
    except InputError as e:
        print(f"datasheet: {e}")
        return 1
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    with open(readme, "w", encoding="utf-8") as f:
        f.write(rtext)
    print(f"verdict of that run: {report.get('verdict')}")
    for c, (vn, tn) in noise.items():
        print(f"noise estimate at {c}: out {vn:.1f} uV rms, {tn:.1f} mC rms of Mhot")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
