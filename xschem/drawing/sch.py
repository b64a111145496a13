# ============================================================================
# sch.py: xschem sheet writer for the generated sheets
# ============================================================================

"""Small xschem sheet writer: devices with wired pins and labelled nets."""
import os, re, sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK = '/opt/pdk/sky130A/libs.tech/xschem'
DEV = '/usr/local/share/xschem/xschem_library'
LOCAL = os.path.join(ROOT, 'xschem')

def symfile(sym):
    for base in (ROOT, LOCAL, PDK, DEV):
        p = os.path.join(base, sym)
        if os.path.exists(p):
            return p
    raise FileNotFoundError(sym)

_pins = {}
def pins(sym):
    if sym not in _pins:
        out = {}
        for line in open(symfile(sym)):
            m = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)', line)
            if m:
                x1, y1, x2, y2 = map(float, m.groups()[:4])
                out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
        _pins[sym] = out
    return _pins[sym]

def fmt(v):
    return str(int(round(v))) if abs(v - round(v)) < 1e-6 else str(v)

class Inst:
    def __init__(self, sheet, sym, x, y, flip):
        self.sheet, self.sym, self.x, self.y, self.flip = sheet, sym, x, y, flip
    def p(self, name):
        px, py = pins(self.sym)[name]
        if self.flip:
            px = -px
        return (self.x + px, self.y + py)

class Sheet:
    def __init__(self, title=None):
        self.lines = []
        self.count = {}
    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f'{prefix}{self.count[prefix]}'
    def text(self, x, y, s, size=0.2):
        self.lines.append(f'T {{{s}}} {fmt(x)} {fmt(y)} 0 0 {size} {size} {{}}')
    def inst(self, sym, x, y, props, flip=0):
        self.lines.append(f'C {{{sym}}} {fmt(x)} {fmt(y)} 0 {flip} {{{props}}}')
        return Inst(self, sym, x, y, flip)
    def wire(self, a, b, lab=''):
        (x1, y1), (x2, y2) = a, b
        if (x1, y1) == (x2, y2):
            return
        if x1 != x2 and y1 != y2:
            self.wire(a, (x2, y1), lab); self.wire((x2, y1), b, lab); return
        extra = f'lab={lab}' if lab else ''
        self.lines.append(f'N {fmt(x1)} {fmt(y1)} {fmt(x2)} {fmt(y2)} {{{extra}}}')
    def label(self, at, net, dx=0, dy=0, left=None):
        """Label net at a pin, through a stub of (dx, dy)."""
        x, y = at
        end = (x + dx, y + dy)
        self.wire(at, end, net)
        if left is None:
            left = dx < 0
        self.lines.append(f'C {{devices/lab_pin.sym}} {fmt(end[0])} {fmt(end[1])} 0 {0 if left else 1} '
                          f'{{name={self.name("l")} sig_type=std_logic lab={net}}}')
    def port(self, kind, x, y, net):
        self.lines.append(f'C {{devices/{kind}.sym}} {fmt(x)} {fmt(y)} 0 0 {{name={self.name("p")} lab={net}}}')
    def write(self, path):
        # The sheet names its generator under its title line.
        script = os.path.basename(sys.argv[0])
        first = next(line for line in self.lines if line.startswith('T {'))
        x, y = first.split('} ')[1].split()[:2]
        note = f'T {{Written by xschem/drawing/{script}. Edit the script and rerun it.}} {x} {fmt(float(y) + 50)} 0 0 0.2 0.2 {{}}'
        with open(path, 'w') as f:
            f.write('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            f.write('\n'.join([self.lines[0], note] + self.lines[1:]) + '\n')

def mos_props(name, kind, w, l, nf=1, model=None):
    """Kit MOS with junction areas from the finger count (0.29 um diffusion)."""
    wf = w / nf
    ad = round(0.29 * w / (2 if nf > 1 else 1) if nf > 1 else 0.29 * w, 4)
    pd = round(2 * (wf + 0.29) * (nf / 2 if nf > 1 else 1), 3)
    model = model or kind
    return (f'name={name} L={l} W={w} nf={nf} mult=1 ad={ad} as={ad} pd={pd} ps={pd} '
            f'nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X')

# ---------------------------------------------------------------- gate blocks
NSYM = 'sky130_fd_pr/nfet_01v8.sym'
PSYM = 'sky130_fd_pr/pfet_01v8.sym'

def inverter(s, x, y, name, a, y_net, wp, wn, l=0.15, note=None, vdd='VDD', vss='VSS'):
    """PMOS over NMOS, gates and drains wired; a and y labelled."""
    mp = s.inst(PSYM, x, y, mos_props(f'MP{name}', 'pfet_01v8', wp, l))
    mn = s.inst(NSYM, x, y + 100, mos_props(f'MN{name}', 'nfet_01v8', wn, l))
    s.wire(mp.p('D'), mn.p('D'))
    s.wire(mp.p('G'), (mp.p('G')[0] - 20, mp.p('G')[1]))
    s.wire((mp.p('G')[0] - 20, mp.p('G')[1]), (mn.p('G')[0] - 20, mn.p('G')[1]))
    s.wire((mn.p('G')[0] - 20, mn.p('G')[1]), mn.p('G'))
    s.label((mn.p('G')[0] - 20, y + 50), a, dx=-20)
    s.label((mp.p('D')[0], y + 50), y_net, dx=40)
    s.label(mp.p('S'), vdd, dy=-10)
    s.label(mp.p('B'), vdd, dx=20)
    s.label(mn.p('S'), vss, dy=10)
    s.label(mn.p('B'), vss, dx=20)
    if note:
        s.text(x - 40, y + 150, note, 0.16)

def nand2(s, x, y, name, a, b, y_net, wp=0.84, wn=0.84, l=0.15, note=None, vdd='VDD', vss='VSS'):
    """Two PMOS in parallel over two NMOS in series; a on the top NMOS."""
    pa = s.inst(PSYM, x, y, mos_props(f'MP{name}A', 'pfet_01v8', wp, l))
    pb = s.inst(PSYM, x + 120, y, mos_props(f'MP{name}B', 'pfet_01v8', wp, l))
    na = s.inst(NSYM, x, y + 100, mos_props(f'MN{name}A', 'nfet_01v8', wn, l))
    nb = s.inst(NSYM, x, y + 180, mos_props(f'MN{name}B', 'nfet_01v8', wn, l))
    s.wire(pa.p('D'), na.p('D'))
    s.wire(pa.p('D'), pb.p('D'))
    s.wire(pa.p('S'), pb.p('S'))
    s.wire(na.p('S'), nb.p('D'))
    s.wire(pa.p('G'), (pa.p('G')[0] - 20, pa.p('G')[1]))
    s.wire((pa.p('G')[0] - 20, pa.p('G')[1]), (na.p('G')[0] - 20, na.p('G')[1]))
    s.wire((na.p('G')[0] - 20, na.p('G')[1]), na.p('G'))
    s.label((na.p('G')[0] - 20, y + 50), a, dx=-20)
    s.wire(pb.p('G'), (pb.p('G')[0], pb.p('G')[1] + 60))
    s.label((pb.p('G')[0], pb.p('G')[1] + 60), b, dx=-20)
    s.label(nb.p('G'), b, dx=-20)
    s.label(pb.p('D'), y_net, dx=40)
    s.label(pa.p('S'), vdd, dy=-10)
    s.label(pa.p('B'), vdd, dx=20)
    s.label(pb.p('B'), vdd, dx=20)
    s.label(na.p('B'), vss, dx=20)
    s.label(nb.p('B'), vss, dx=20)
    s.label(nb.p('S'), vss, dy=10)
    if note:
        s.text(x - 40, y + 230, note, 0.16)

# ---------------------------------------------------------------- columns
TOPBOT = {'n': ('D', 'S'), 'p': ('S', 'D'), 'r': ('P', 'M'), 'c': ('c0', 'c1')}
SYMS = {'n': 'sky130_fd_pr/nfet_01v8.sym', 'p': 'sky130_fd_pr/pfet_01v8.sym',
        'nl': 'sky130_fd_pr/nfet_01v8_lvt.sym', 'pl': 'sky130_fd_pr/pfet_01v8_lvt.sym',
        'r': 'sky130_fd_pr/res_high_po.sym', 'c': 'sky130_fd_pr/cap_mim_m3_1.sym'}

def column(s, x, y, items, note_dx=60):
    """Vertical chain of devices, top to bottom, wired end to end.

    items: (kind, props, top, bottom, gate, body, note). kind n, p, nl, pl, r, c.
    Nets shared by neighbours are drawn as wires; a diode gate gets a wire to
    its drain; the other pins are labelled.
    """
    step = 100
    prev = None
    for index, (kind, props, top, bottom, gate, body, note) in enumerate(items):
        sym = SYMS[kind]
        inst = s.inst(sym, x, y + index * step, props)
        tpin, bpin = TOPBOT[kind[0]]
        if prev is None:
            s.label(inst.p(tpin), top, dy=-10, left=False)
        else:
            s.wire(prev[0].p(prev[1]), inst.p(tpin))
            if prev[2] != top:
                raise ValueError(f'{prev[2]} meets {top}')
            if not top.startswith('x_'):
                s.label(prev[0].p(prev[1]), top, dx=-40)
        if kind[0] in 'np':
            g = inst.p('G')
            drain = top if kind[0] == 'n' else bottom
            if gate == drain:
                dpin = inst.p('D')
                s.wire(g, (g[0], dpin[1]))
                s.wire((g[0], dpin[1]), dpin)
            else:
                s.label(g, gate, dx=-20)
            s.label(inst.p('B'), body, dx=20)
        elif kind == 'r':
            s.label(inst.p('B'), body, dx=-20)
        if note:
            s.text(x + note_dx, y + index * step - 30, note, 0.16)
        prev = (inst, bpin, bottom)
    s.label(prev[0].p(prev[1]), prev[2], dy=10, left=False)

def n(name, w, l, top, bottom, gate, body='VSS', nf=1, note=None, lvt=False):
    return ('nl' if lvt else 'n', mos_props(name, 'nfet_01v8_lvt' if lvt else 'nfet_01v8', w, l, nf), top, bottom, gate, body, note)

def p(name, w, l, top, bottom, gate, body='VDD', nf=1, note=None, lvt=False):
    return ('pl' if lvt else 'p', mos_props(name, 'pfet_01v8_lvt' if lvt else 'pfet_01v8', w, l, nf), top, bottom, gate, body, note)

def r(name, l, top, bottom, w=1, note=None, body='VSS'):
    return ('r', f'name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1', top, bottom, None, body, note)

def c(name, w, l, top, bottom, mf=1, note=None):
    return ('c', f'name={name} W={w} L={l} MF={mf} model=cap_mim_m3_1 spiceprefix=X', top, bottom, None, None, note)

def symbol(path, name, left, right, title=None):
    """Box symbol: left pins then right pins, in port order."""
    rows = max(len(left), len(right))
    h = 20 * rows + 20
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           f'L 4 -60 -10 60 -10 {{}}', f'L 4 -60 {h - 10} 60 {h - 10} {{}}',
           f'L 4 -60 -10 -60 {h - 10} {{}}', f'L 4 60 -10 60 {h - 10} {{}}']
    for i, (pin, direction) in enumerate(left):
        yy = 20 * i + 10
        out.append(f'B 5 -82.5 {yy - 2.5} -77.5 {yy + 2.5} {{name={pin} dir={direction}}}')
        out.append(f'L 4 -80 {yy} -60 {yy} {{}}')
        out.append(f'T {{{pin}}} -55 {yy - 6} 0 0 0.2 0.2 {{}}')
    for i, (pin, direction) in enumerate(right):
        yy = 20 * i + 10
        out.append(f'B 5 77.5 {yy - 2.5} 82.5 {yy + 2.5} {{name={pin} dir={direction}}}')
        out.append(f'L 4 60 {yy} 80 {yy} {{}}')
        out.append(f'T {{{pin}}} 55 {yy - 6} 0 1 0.2 0.2 {{}}')
    out.append(f'T {{@symname}} -50 {h - 5} 0 0 0.2 0.2 {{}}')
    out.append(f'T {{@name}} -50 -30 0 0 0.2 0.2 {{}}')
    with open(path, 'w') as f:
        f.write('\n'.join(out) + '\n')

def place(s, sym, x, y, props, nets, stub=20):
    """Instance with every pin labelled through a short stub."""
    inst = s.inst(sym, x, y, props)
    for pin, net in nets.items():
        px, py = inst.p(pin)
        dx = -stub if px < x else stub
        s.label((px, py), net, dx=dx)
    return inst

def nandn(s, x, y, name, inputs, y_net, wp=0.84, wn=1.26, l=0.15, note=None, vdd='VDD', vss='VSS'):
    """PMOS in parallel over an NMOS series stack; inputs[0] nearest the output."""
    ps = [s.inst(PSYM, x + 120 * i, y, mos_props(f'MP{name}{chr(65 + i)}', 'pfet_01v8', wp, l)) for i in range(len(inputs))]
    ns = [s.inst(NSYM, x, y + 100 + 80 * i, mos_props(f'MN{name}{chr(65 + i)}', 'nfet_01v8', wn, l)) for i in range(len(inputs))]
    for i, net in enumerate(inputs):
        if i:
            s.wire(ps[i - 1].p('D'), ps[i].p('D'))
            s.wire(ps[i - 1].p('S'), ps[i].p('S'))
            s.wire(ns[i - 1].p('S'), ns[i].p('D'))
        s.label(ps[i].p('G'), net, dx=-20)
        s.label(ns[i].p('G'), net, dx=-20)
        s.label(ps[i].p('B'), vdd, dx=20)
        s.label(ns[i].p('B'), vss, dx=20)
    s.wire(ps[0].p('D'), ns[0].p('D'))
    s.label(ps[-1].p('D'), y_net, dx=40)
    s.label(ps[0].p('S'), vdd, dy=-10)
    s.label(ns[-1].p('S'), vss, dy=10)
    if note:
        s.text(x - 40, y + 100 + 80 * len(inputs), note, 0.16)

def nor2(s, x, y, name, a, b, y_net, wp=3.3, wn=0.65, l=0.15, note=None, vdd='VDD', vss='VSS'):
    """Two PMOS in series over two NMOS in parallel; a on the bottom PMOS."""
    pb = s.inst(PSYM, x, y, mos_props(f'MP{name}B', 'pfet_01v8', wp, l))
    pa = s.inst(PSYM, x, y + 80, mos_props(f'MP{name}A', 'pfet_01v8', wp, l))
    na = s.inst(NSYM, x, y + 180, mos_props(f'MN{name}A', 'nfet_01v8', wn, l))
    nb = s.inst(NSYM, x + 120, y + 180, mos_props(f'MN{name}B', 'nfet_01v8', wn, l))
    s.wire(pb.p('D'), pa.p('S'))
    s.wire(pa.p('D'), na.p('D'))
    s.wire(na.p('D'), nb.p('D'))
    s.wire(na.p('S'), nb.p('S'))
    for dev, net in ((pa, a), (na, a), (pb, b), (nb, b)):
        s.label(dev.p('G'), net, dx=-20)
    s.label(nb.p('D'), y_net, dx=40)
    s.label(pb.p('S'), vdd, dy=-10)
    s.label(na.p('S'), vss, dy=10)
    for dev in (pa, pb):
        s.label(dev.p('B'), vdd, dx=20)
    for dev in (na, nb):
        s.label(dev.p('B'), vss, dx=20)
    if note:
        s.text(x - 40, y + 240, note, 0.16)

STD = 'VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__'

# ---------------------------------------------------------------- VCDL control branch
# Shared by the bias generator (gen_vcdl.py) and the pump's replica (gen_cp.py).
# It runs at a quarter of the current of the VBN and VBP branches (MPM is four
# times MPL), at the same current densities.
MPL_W  = 3
MNC_W  = 5
MNC_L  = 0.5
RDEG_L = 39.5
MPM_RATIO = 4

def nstack(s, x, y, name, inputs, out, wn=1.26, l=0.15, note=None, vss='VSS'):
    """NMOS series stack from out to VSS; inputs[0] nearest out."""
    ns = [s.inst(NSYM, x, y + 80 * i, mos_props(f'MN{name}{chr(65 + i)}', 'nfet_01v8', wn, l)) for i in range(len(inputs))]
    for i, net in enumerate(inputs):
        if i:
            s.wire(ns[i - 1].p('S'), ns[i].p('D'))
        s.label(ns[i].p('G'), net, dx=-20)
        s.label(ns[i].p('B'), vss, dx=20)
    s.label(ns[0].p('D'), out, dy=-10, left=False)
    s.label(ns[-1].p('S'), vss, dy=10)
    if note:
        s.text(x - 40, y + 80 * len(inputs), note, 0.16)
