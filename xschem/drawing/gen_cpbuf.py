# ============================================================================
# gen_cpbuf.py: writes the pump dump-node follower sheet
# ============================================================================

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import *
s = Sheet()
s.text(-400, -300, 'cpbuf.sch: dump-node follower of the charge pump', 0.4)
for i, (kind, net) in enumerate([('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'OUT'), ('ipin', 'VBN'), ('iopin', 'VDD'), ('iopin', 'VSS')]):
    s.port(kind, -380, -220 + 30 * i, net)
s.text(-400, -40, 'Low-threshold pair and load, so the follower spans the lock window at slow_cold', 0.2)
column(s, 0, 0, [
    p('M3', 8, 2, 'VDD', 'd1', 'd1', nf=2, lvt=True, note='mirror diode, low V_SG for headroom'),
    n('M1', 8, 2, 'd1', 'tail', 'INP', nf=2, lvt=True, note='long pair: 39 dB, offset under 12 mV'),
])
column(s, 300, 0, [
    p('M4', 8, 2, 'VDD', 'OUT', 'd1', nf=2, lvt=True),
    n('M2', 8, 2, 'OUT', 'tail', 'INN', nf=2, lvt=True),
    n('MT', 6.7, 0.5, 'tail', 'VSS', 'VBN', note='3.3 pump bias units, 16 uA: slews the dump node after C1 at 9 mV/ns'),
])
s.write(os.path.join(ROOT, 'xschem', 'cpbuf.sch'))
symbol(os.path.join(ROOT, 'xschem', 'cpbuf.sym'), 'cpbuf',
       [('INP', 'in'), ('INN', 'in'), ('VBN', 'in')], [('OUT', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])
