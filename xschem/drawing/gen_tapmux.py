# ============================================================================
# gen_tapmux.py: writes the tap selector sheet
# ============================================================================

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import *
s = Sheet()
s.text(-600, -600, 'tapmux.sch: glitch-free tap 9/10 selector with matched reference path', 0.5)
ports = [('ipin', 'P[12:1]'), ('ipin', 'REFB'), ('ipin', 'SEL'), ('opin', 'FB'), ('opin', 'RREF'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -560, -520 + 30 * i, net)

# ---------------------------------------------------------------- selector
s.text(-600, -250, 'Selector: FB = P9.SELN + P9.SELN + P10.SEL + P9.P10. Each tap edge pulls FBN up through two PMOS,', 0.3)
s.text(-600, -220, 'tap 9 through its duplicated term, tap 10 with the consensus term, as the reference path does.', 0.3)
inverter(s, -500, -120, 'S', 'SEL', 'SELN', 0.84, 0.42, note='select complement')
nand2(s, -200, -120, '1', 'P[9]', 'SELN', 'N1', note='tap 9 when SEL low')
nand2(s, 100, -120, '5', 'P[9]', 'SELN', 'N5', note='tap 9 again: second pull-up')
nand2(s, 400, -120, '2', 'P[10]', 'SEL', 'N2', note='tap 10 when SEL high')
nand2(s, 700, -120, '3', 'P[10]', 'P[9]', 'N3', note='P9 and P10: holds FB high while SEL moves')
nandn(s, 1050, -120, 'F', ['N1', 'N2', 'N5', 'N3'], 'FBN', note='stack order as the reference path')
nstack(s, 1650, -20, 'G', ['N2', 'N1', 'N3', 'N5'], 'FBN', note='mirrored stack: either selection charges one inner node')
inverter(s, 1900, -120, 'F1', 'FBN', 'FBI', 0.84, 0.42, note='output buffer')
inverter(s, 2150, -120, 'F2', 'FBI', 'FB', 2, 1, note='drives the PFD input')

# ---------------------------------------------------------------- reference path
s.text(-600, 300, 'Matched reference path: the tap-10 case with SEL high', 0.3)
nand2(s, -200, 400, '7', 'VSS', 'VSS', 'M2', note='as N1, held high')
nand2(s, 100, 400, '8', 'VSS', 'VSS', 'M4', note='as N5, held high')
nand2(s, 400, 400, '6', 'REFB', 'VDD', 'M1', note='as N2, SEL high')
nand2(s, 700, 400, '9', 'REFB', 'VDD', 'M3', note='as N3, P9 high')
nandn(s, 1050, 400, 'R', ['M2', 'M1', 'M4', 'M3'], 'RRN', note='as the FBN stack')
nstack(s, 1650, 500, 'S', ['M1', 'M2', 'M3', 'M4'], 'RRN', note='as the mirrored FBN stack')
inverter(s, 1900, 400, 'R1', 'RRN', 'RRI', 0.84, 0.42, note='as FB buffer')
inverter(s, 2150, 400, 'R2', 'RRI', 'RREF', 2, 1, note='as FB buffer')

# ---------------------------------------------------------------- equal tap loads
s.text(-600, 900, 'Tap loads: every tap and REFB drives three NAND2 inputs (two top, one bottom), one sampler input and one skip gate input.', 0.3)
s.text(-600, 930, 'The PFD samples P1 to P9; an inverter of the sampler input pair stands in on P10 to P12 and REFB.', 0.3)
x = -500
for k in list(range(1, 9)) + [11, 12]:
    tap = f'P[{k}]'
    nand2(s, x, 1000, f'D{k}', tap, tap, f'dz{k}', note='dummy, top and bottom input')
    nand2(s, x, 1300, f'E{k}', tap, 'VDD', f'ez{k}', note='dummy, top input')
    x += 300
nand2(s, x, 1000, 'D10', 'VDD', 'P[10]', 'dz10', note='dummy, bottom input of tap 10')
x += 300
nand2(s, x, 1000, 'DR', 'VDD', 'REFB', 'dzr', note='dummy, bottom input of REFB')
x = -500
for k, tap in ((10, 'P[10]'), (11, 'P[11]'), (12, 'P[12]'), (0, 'REFB')):
    inverter(s, x, 1700, f'Q{k}', tap, f'sq{k}', 0.84, 0.42, note='as the sampler input pair')
    x += 300
s.text(-600, 1950, 'P5 also drives one input of the PFD edge-skip gate, so every other tap and REFB carries the same gate input.', 0.3)
x = -500
for k, tap in [(k, f'P[{k}]') for k in range(1, 13) if k != 5] + [(0, 'REFB')]:
    inverter(s, x, 2050, f'K{k}', tap, f'kz{k}', 0.84, 1.26, note='as the skip gate input')
    x += 300
s.write(os.path.join(ROOT, 'xschem', 'tapmux.sch'))
