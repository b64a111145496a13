# ============================================================================
# gen_vcdl.py: writes the delay line and bias generator sheets
# ============================================================================

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import *

# The control branch (sizes in sch.py) sets the gain and copies nothing to the
# cells, and the pump's replica is a copy of it.
RF_L = 2243.0

# ---------------------------------------------------------------- tap buffer
t = Sheet()
t.text(-400, -300, 'vcdl_tap.sch: tap buffer of the delay line', 0.4)
for i, (kind, net) in enumerate([('ipin', 'A'), ('opin', 'Y'), ('opin', 'YC'), ('iopin', 'VDD'), ('iopin', 'VSS')]):
    t.port(kind, -380, -220 + 30 * i, net)
inverter(t, 0, 0, '1', 'A', 'mid', 0.84, 0.42, note='light load on the cell tap inverter')
inverter(t, 250, 0, '2', 'mid', 'Y', 1, 0.5, note='drives the tap wire, selector and sampler, about 15 fF')
inverter(t, 500, 0, '3', 'mid', 'YC', 1, 0.5, note='copy: the modulator clock on tap 10 (about 10 fF), a dummy elsewhere')
t.write(os.path.join(ROOT, 'xschem', 'vcdl_tap.sch'))
symbol(os.path.join(ROOT, 'xschem', 'vcdl_tap.sym'), 'vcdl_tap', [('A', 'in')], [('Y', 'out'), ('YC', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])

# ---------------------------------------------------------------- line
s = Sheet()
s.text(-600, -900, 'vcdl.sch: delay line of lane cells, REFB and taps 1 to 10', 0.5)
ports = [('ipin', 'REF'), ('ipin', 'VCTRL'), ('opin', 'REFB'), ('opin', 'P[12:1]'), ('opin', 'P10B'),
         ('opin', 'VBN'), ('opin', 'VBP'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -560, -820 + 30 * i, net)

# bias generator
s.text(-600, -480, 'Bias generator: I = (VCTRL - V_GS) / RDEG, copied at the cell units current density to VBN and VBP', 0.3)
column(s, -500, -380, [
    p('MPL', MPL_W, 0.5, 'VDD', 'vbl', 'vbl', lvt=True, note='low-threshold diode leaves MNC its headroom at slow_cold'),
    n('MNC', MNC_W, MNC_L, 'vbl', 'sdeg', 'VCTRL', lvt=True, note='low threshold: V_GS near threshold, so RDEG sets the gain'),
    r('RDEG', RDEG_L, 'sdeg', 'VSS', note='degeneration, kit high-resistance poly'),
])
column(s, -800, -380, [
    r('RF', RF_L, 'vbl', 'VSS', w=0.35, note='floor current: the line keeps its bias with VCTRL at 0'),
])
column(s, -150, -380, [
    p('MPM', MPL_W * MPM_RATIO, 0.5, 'VDD', 'VBN', 'vbl', nf=MPM_RATIO, lvt=True, note='4:1 copy of MPL: the VBN and VBP diodes set poles inside the loop'),
    n('MND', 2, 0.5, 'VBN', 'VSS', 'VBN', note='diode, one finger of the cell NMOS starve unit'),
])
column(s, 100, -380, [
    p('MPD', 6, 0.5, 'VDD', 'VBP', 'VBP', note='diode, one finger of the cell PMOS starve unit'),
    n('MNV', 2, 0.5, 'VBP', 'VSS', 'VBN', note='as MND, so both starve units carry the same current'),
])
column(s, 400, -380, [p('MDP', 10, 2, 'VDD', 'VDD', 'VBP', nf=2, note='decap, VBP rides with VDD')])
column(s, 400, -180, [n('MDN', 10, 2, 'VSS', 'VSS', 'VBN', nf=2, note='decap, holds VBN against kick-back')])
cw = s.inst('devices/capa.sym', 700, -300, 'name=CWN m=1 value=30f')
s.label(cw.p('p'), 'VBN', dy=-10, left=False); s.label(cw.p('m'), 'VSS', dy=10, left=False)
cw = s.inst('devices/capa.sym', 800, -300, 'name=CWP m=1 value=30f')
s.label(cw.p('p'), 'VBP', dy=-10, left=False); s.label(cw.p('m'), 'VDD', dy=10, left=False)
s.text(680, -220, 'estimated bias wire along the line', 0.16)

# REF buffer
s.text(-600, 0, 'REF buffer', 0.3)
inverter(s, -500, 60, 'R1', 'REF', 'refn', 2, 1, note='restores the 50 ps REF edge')
inverter(s, -250, 60, 'R2', 'refn', 'lin', 6, 3, note='drives the pre-stage')

# cells
s.text(-600, 300, 'Pre-stage (cells 0, 1), stages 1 to 11 of two cells. Stage 11 only loads tap 10 as every tap is loaded. S low, SB high: dC held out.', 0.3)
count = 24
pitch = 220
for i in range(count):
    x = -400 + pitch * i
    y = 500
    cell = s.inst('xschem/dcell.sym', x, y, f'name=xc{i}')
    if i == 0:
        s.label(cell.p('A'), 'lin', dx=-20)
    else:
        s.wire(prev.p('Y'), cell.p('A'))
    for pin, net in (('S', 'VSS'), ('SB', 'VDD'), ('VBN', 'VBN'), ('VBP', 'VBP')):
        s.label(cell.p(pin), net, dx=-20)
    for pin, net in (('VDD', 'VDD'), ('VSS', 'VSS')):
        s.label(cell.p(pin), net, dx=20)
    if i % 2 == 1 and i < 22:
        s.label(cell.p('YB'), f'tap{i // 2}', dx=20)
    if i == count - 1:
        s.label(cell.p('Y'), 'end', dx=20)
    prev = cell

# tap buffers
s.text(-600, 800, 'Tap buffers: one per tap to tap 10 and one for REFB, each with the same copy output', 0.3)
for k in range(11):
    x = -400 + 300 * k
    out = 'REFB' if k == 0 else f'P[{k}]'
    copy = 'P10B' if k == 10 else f'spare{k}'
    place(s, 'xschem/vcdl_tap.sym', x, 900, f'name=xt{k}', {'A': f'tap{k}', 'Y': out, 'YC': copy, 'VDD': 'VDD', 'VSS': 'VSS'})
# P11 and P12 feed only the selector's dummy loads, so they are held low
s.text(2900, 800, 'P11 and P12 are used by nothing but the selector dummies: held low', 0.3)
column(s, 3000, 900, [n('MT11', 0.42, 0.15, 'P[11]', 'VSS', 'VDD', note='holds P11 low')])
column(s, 3300, 900, [n('MT12', 0.42, 0.15, 'P[12]', 'VSS', 'VDD', note='holds P12 low')])
s.write(os.path.join(ROOT, 'xschem', 'vcdl.sch'))
