#!/usr/bin/env python3
"""Draws wired xschem schematics: kit devices placed by hand, wires between their pins, a label on
every net, and a check of xschem's netlist against the nets each device was declared with."""
import os, re, sys

HEADER = "v {xschem version=3.4.8RC file_version=1.3}"
SYM = {('nmos', 'hv'): 'sg13g2_pr/sg13_hv_nmos.sym', ('pmos', 'hv'): 'sg13g2_pr/sg13_hv_pmos.sym',
       ('nmos', 'lv'): 'sg13g2_pr/sg13_lv_nmos.sym', ('pmos', 'lv'): 'sg13g2_pr/sg13_lv_pmos.sym'}


class Sch:
    def __init__(self, name, generator):
        self.name = name
        self.generator = generator
        self.lines = []       # instances and texts
        self.segs = []        # wire segments
        self.points = []      # instance pin points (wires are split there)
        self.nets = {}        # device name -> declared pins and nets
        self.sizes = {}       # device name -> netlist fields
        self.ports = []
        self.nlab = 0

    # ---- devices; each returns its pins' points
    def mos(self, kind, name, x, y, w, l, ng=1, lv=False, flip=False, nets=None, note=None):
        s = -1 if flip else 1
        p = {'G': (x - 20 * s, y), 'B': (x + 20 * s, y)}
        if kind == 'nmos':
            p['D'], p['S'] = (x + 20 * s, y - 30), (x + 20 * s, y + 30)
        else:
            p['S'], p['D'] = (x + 20 * s, y - 30), (x + 20 * s, y + 30)
        flavour = 'lv' if lv else 'hv'
        model = f'sg13_{flavour}_{kind}'
        self.lines.append(f"C {{{SYM[(kind, flavour)]}}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        self.points += list(p.values())
        self.nets[name] = [nets[k] for k in ('D', 'G', 'S', 'B')]
        self.sizes[name] = (model, w, l, str(ng))
        if note:
            tx = x + 45 if not flip else x - 45
            self.note(tx, y - 12, note, right=flip)
        return p

    def nmos(self, *a, **k):
        return self.mos('nmos', *a, **k)

    def pmos(self, *a, **k):
        return self.mos('pmos', *a, **k)

    def cap(self, sym, name, x, y, props, nets, note=None):
        """Two-pin kit capacitor (cap_cpara, cap_cmim), c0 on top."""
        p = {'c0': (x, y - 30), 'c1': (x, y + 30)}
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} {props} spiceprefix=X}}")
        self.points += list(p.values())
        self.nets[name] = list(nets)
        self.sizes[name] = None
        if note:
            self.note(x + 25, y - 12, note)
        return p

    # ---- wires, labels, ports, texts
    def wire(self, *pts):
        for a, b in zip(pts, pts[1:]):
            if a[0] != b[0] and a[1] != b[1]:
                raise ValueError(f"{self.name}: diagonal wire {a} {b}")
            if a != b:
                self.segs.append((a, b))

    def lab(self, pt, net, left=False):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {pt[0]} {pt[1]} 0 {0 if left else 1} "
                          f"{{name=l{self.nlab} sig_type=std_logic lab={net}}}")
        self.points.append(pt)

    def port(self, kind, net, pt):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}[kind]
        self.ports.append((net, kind))
        rot = '0 0' if kind != 'in' else '0 0'
        self.lines.append(f"C {{{sym}}} {pt[0]} {pt[1]} {rot} {{name=p{len(self.ports)} lab={net}}}")
        self.points.append(pt)

    def note(self, x, y, text, right=False, size=0.18):
        for i, t in enumerate(text.split('\n')):
            self.lines.append(f"T {{{t}}} {x} {y + i * 14} 0 {1 if right else 0} {size} {size} {{}}")

    def title(self, x, y, text):
        for i, t in enumerate(text.split('\n')):
            self.lines.append(f"T {{{t}}} {x} {y + i * 22} 0 0 0.3 0.3 {{}}")

    # ---- output
    def _split(self):
        """Break every segment where another wire ends or a pin sits on it, so that
        xschem joins nets only at end points."""
        stops = set(self.points)
        for a, b in self.segs:
            stops.add(a)
            stops.add(b)
        out = []
        for a, b in self.segs:
            if a[0] == b[0]:
                lo, hi = sorted((a[1], b[1]))
                ys = sorted({p[1] for p in stops if p[0] == a[0] and lo < p[1] < hi} | {lo, hi})
                out += [((a[0], y0), (a[0], y1)) for y0, y1 in zip(ys, ys[1:])]
            else:
                lo, hi = sorted((a[0], b[0]))
                xs = sorted({p[0] for p in stops if p[1] == a[1] and lo < p[0] < hi} | {lo, hi})
                out += [((x0, a[1]), (x1, a[1])) for x0, x1 in zip(xs, xs[1:])]
        return sorted(set(out))

    def schematic(self):
        out = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
        for (x0, y0), (x1, y1) in self._split():
            out.append(f"N {x0} {y0} {x1} {y1} {{}}")
        out += self.lines
        return "\n".join(out) + "\n"

    def symbol(self, order):
        """Inputs on the left, supplies and outputs on the right, in the port order given."""
        kinds = dict(self.ports)
        left = [p for p in order if kinds[p] == 'in']
        right = [p for p in order if kinds[p] != 'in']
        h = 20 * max(len(left), len(right)) + 20
        out = [HEADER, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
               "V {}", "S {}", "E {}", f"B 4 -80 -20 80 {h} {{}}"]
        for p in order:
            side = left if p in left else right
            y = 20 * side.index(p) + 10
            d = {'in': 'in', 'out': 'out', 'inout': 'inout'}[kinds[p]]
            if p in left:
                out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir={d}}}")
                out.append(f"L 4 -100 {y} -80 {y} {{}}")
                out.append(f"T {{{p}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
            else:
                out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir={d}}}")
                out.append(f"L 4 80 {y} 100 {y} {{}}")
                out.append(f"T {{{p}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
        out.append(f"T {{@symname}} 0 -40 0 0 0.25 0.25 {{hcenter=true}}")
        out.append(f"T {{@name}} 0 {h + 5} 0 0 0.2 0.2 {{hcenter=true}}")
        return "\n".join(out) + "\n"

    def write(self, folder, order):
        if sorted(order) != sorted(p for p, _ in self.ports):
            raise ValueError(f"{self.name}: port order {order} against {self.ports}")
        # xschem takes the subcircuit's port order from the pins' order in the schematic
        rank = {p: i for i, p in enumerate(order)}
        pins = [l for l in self.lines if re.match(r"C \{(i|o|io)pin\.sym\}", l)]
        rest = [l for l in self.lines if l not in pins]
        pins.sort(key=lambda l: rank[re.search(r"lab=(\S+)\}", l).group(1)])
        self.lines = pins + rest
        open(os.path.join(folder, self.name + '.sch'), 'w').write(self.schematic())
        open(os.path.join(folder, self.name + '.sym'), 'w').write(self.symbol(order))

    def check(self, netlist, order):
        """Compares xschem's netlist with the declared devices; returns a list of differences."""
        text = open(netlist).read()
        errs = []
        m = re.search(rf"^\.subckt {self.name} (.*)$", text, re.M)
        if not m or m.group(1).split() != order:
            errs.append(f"port order: {m.group(1) if m else 'no .subckt line'}")
        seen = set()
        for line in text.splitlines():
            f = line.split()
            if not f or not f[0].startswith('X'):
                continue
            name = f[0][1:]
            seen.add(name)
            if name not in self.nets:
                errs.append(f"extra device {name}")
                continue
            want = self.nets[name]
            got = f[1:1 + len(want)]
            if got != want:
                errs.append(f"{name}: nets {got}, declared {want}")
            if self.sizes[name]:
                model, w, l, ng = self.sizes[name]
                kv = dict(x.split('=', 1) for x in f if '=' in x)
                if f[1 + len(want)] != model or kv.get('w') != w or kv.get('l') != l or kv.get('ng') != ng:
                    errs.append(f"{name}: {' '.join(f[1 + len(want):])}")
        for name in self.nets:
            if name not in seen:
                errs.append(f"missing device {name}")
        return errs
