# ============================================================================
# gen_cp.py: writes the charge pump and loop filter sheet
# ============================================================================

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import *
OUT = os.path.join(ROOT, 'xschem', 'cp.sch')

def pm(name, w, l, top, bottom, gate, m=1, note=None):
    item = p(name, w, l, top, bottom, gate, note=note)
    return (item[0], item[1].replace('mult=1', f'mult={m}'),) + item[2:]

def nm(name, w, l, top, bottom, gate, m=1, note=None):
    item = n(name, w, l, top, bottom, gate, note=note)
    return (item[0], item[1].replace('mult=1', f'mult={m}'),) + item[2:]

s = Sheet()
s.text(-600, -600, 'cp.sch: current-steering charge pump and ladder loop filter', 0.5)
ports = [('ipin', 'UP'), ('ipin', 'UPB'), ('ipin', 'DN'), ('ipin', 'DNB'), ('ipin', 'PRESET'),
         ('opin', 'VCTRL'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -560, -520 + 30 * i, net)

# ---------------------------------------------------------------- reference
MPR_W = 0.88
PUMP_UNITS = 10
share = MPR_W / MPL_W * PUMP_UNITS / MPM_RATIO
s.text(-600, -420, f'Reference: a replica of the VCDL control branch on VCTRL, without its floor resistor. The pump carries {share:.2f} times', 0.3)
s.text(-600, -390, 'the controlled part of the cell current, so the per-cycle loop gain goes as T / (R C) and the cell spread cancels.', 0.3)
column(s, -1300, -300, [
    p('MPL', MPL_W, 0.5, 'VDD', 'vrl', 'vrl', lvt=True, note='as the VCDL control diode'),
    n('MNC', MNC_W, MNC_L, 'vrl', 'sdeg', 'VCTRL', lvt=True, note='as the VCDL control device'),
    r('RDEG', RDEG_L, 'sdeg', 'VSS', note='as the VCDL degeneration'),
])
s.text(-2000, -420, 'Start-up: with VCTRL below an NMOS threshold the replica is off and the line', 0.3)
s.text(-2000, -390, 'passes no RREF edge, so RS charges C1 until the detector sees VCTRL rise.', 0.3)
column(s, -1900, -300, [
    r('RS', 50, 'VDD', 'start', w=0.35, note='tens of uA into C1'),
    n('MNS', 1, 0.15, 'start', 'c1', 'low', note='start switch'),
])
column(s, -1600, -300, [
    p('MPD', 0.42, 8, 'VDD', 'low', 'VCTRL', note='weak pull-up, threshold near V_TN'),
    n('MND', 2, 0.5, 'low', 'VSS', 'VCTRL', note='detector'),
])
column(s, -500, -80, [
    p('MPR', MPR_W, 0.5, 'VDD', 'vbn', 'vrl', lvt=True, note='sets the pump unit, 47 uA pump at lock: per-cycle gain 0.2 at typical'),
    n('M1', 2, 0.5, 'vbn', 'ref1', 'vbnc', note='cascode unit, one pump finger'),
    n('M2', 2, 0.5, 'ref1', 'VSS', 'vbn', note='mirror unit, pump is x10'),
])
column(s, -150, -80, [
    r('R2', 300, 'VDD', 'vbnc', note='feeds the cascode bias diode, about 8 uA'),
    n('M4', 1, 3.2, 'vbnc', 'VSS', 'vbnc', note='long diode sets cascode margin'),
])
column(s, 200, -80, [
    p('M6', 4, 0.5, 'VDD', 'bp1', 'vbp', note='mirror unit, pump is x10'),
    p('M7', 4, 0.5, 'bp1', 'vbp', 'vbpc', note='cascode unit, one pump finger'),
    n('M8', 2, 0.5, 'vbp', 'bn1', 'vbnc', note='cascode unit copy'),
    n('M9', 2, 0.5, 'bn1', 'VSS', 'vbn', note='mirror unit copy'),
])
column(s, 550, -80, [
    p('M11', 1, 3.2, 'VDD', 'vbpc', 'vbpc', note='long diode sets cascode margin'),
    r('R3', 300, 'vbpc', 'VSS', note='feeds the PMOS cascode diode, about 3 uA'),
])
s.text(850, -200, 'Bias decoupling', 0.3)
column(s, 900, -80, [n('M12', 5, 5, 'VSS', 'VSS', 'vbn', note='holds vbn against switch kick')])
column(s, 900, 120, [n('M13', 5, 5, 'VSS', 'VSS', 'vbnc', note='holds vbnc')])
column(s, 1200, -80, [p('M14', 5, 5, 'VDD', 'VDD', 'vbp', note='holds vbp against switch kick')])
column(s, 1200, 120, [p('M15', 5, 5, 'VDD', 'VDD', 'vbpc', note='holds vbpc')])

# ---------------------------------------------------------------- pump
s.text(-600, 500, 'Current-steering pump: both sources stay on and saturated, and each pulse moves', 0.3)
s.text(-600, 530, 'current between C1 and the dump node, which the follower holds at C1.', 0.3)
column(s, -500, 650, [
    pm('M18', 4, 0.5, 'VDD', 'up1', 'vbp', m=PUMP_UNITS, note='UP source, ten bias units, each one finger'),
    pm('M19', 4, 0.5, 'up1', 'upd', 'vbpc', m=PUMP_UNITS, note='UP cascode, ten units'),
    pm('M16', 4, 0.15, 'upd', 'c1', 'UPB', m=2, note='UP steering to C1'),
])
column(s, -150, 850, [pm('M17', 4, 0.15, 'upd', 'cm', 'UP', m=2, note='UP steering to the dump node, same size')])
column(s, -500, 1050, [
    nm('M22', 2, 0.15, 'c1', 'dnd', 'DN', m=2, note='DN steering to C1'),
    nm('M20', 2, 0.5, 'dnd', 'dn1', 'vbnc', m=PUMP_UNITS, note='DN cascode, ten units'),
    nm('M21', 2, 0.5, 'dn1', 'VSS', 'vbn', m=PUMP_UNITS, note='DN source, ten bias units, each one finger'),
])
column(s, -150, 1050, [nm('M23', 2, 0.15, 'cm', 'dnd', 'DNB', m=2, note='DN steering to the dump node, same size')])

# ---------------------------------------------------------------- dump node
s.text(300, 500, 'Dump node follows C1, so the source drains see no step when a pulse starts', 0.3)
place(s, 'xschem/cpbuf.sym', 450, 650, 'name=xbuf', {'INP': 'c1', 'INN': 'cm', 'VBN': 'vbn', 'OUT': 'cm', 'VDD': 'VDD', 'VSS': 'VSS'})
s.text(350, 740, 'unity-gain follower, 16 uA (3.3 bias units); phase margin on its own bench', 0.16)
column(s, 800, 650, [n('M28', 20, 10, 'VSS', 'VSS', 'cm', nf=2, note='1.7 pF holds the dump node over a pulse')])

# ---------------------------------------------------------------- preset
s.text(1200, 500, 'Preset of C1 and C2', 0.3)
inverter(s, 1250, 650, '24', 'PRESET', 'preset_b', 1, 0.5, note='drives both preset gates')
column(s, 1550, 650, [p('M26', 6, 0.15, 'VDD', 'c1', 'preset_b', note='fills 2.5 pF in under 50 ns')])
column(s, 1850, 650, [p('M27', 1, 0.15, 'VDD', 'VCTRL', 'preset_b', note='fills 0.5 pF in under 50 ns')])

# ---------------------------------------------------------------- filter
s.text(2200, 500, 'Loop filter ladder: pump on C1, R to C2, VCTRL across C2', 0.3)
column(s, 2250, 650, [c('C1', 24.85, 24.85, 'c1', 'VSS', mf=2, note='2 x 1.25 pF = 2.5 pF, sets the loop gain')])
column(s, 2550, 650, [
    r('R4', 14.2, 'c1', 'VCTRL', note='5 kOhm ladder resistor'),
    c('C2', 24.85, 9.9, 'VCTRL', 'VSS', note='0.5 pF, pole above loop bandwidth'),
])
s.write(OUT)
