# ============================================================================
# gen_pfd.py: writes the phase detector and its harmonic block
# ============================================================================

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import *
OUT = os.path.join(ROOT, 'xschem', 'pfd.sch')

# ---------------------------------------------------------------- flip-flop
f = Sheet()
f.text(-600, -500, 'pfd_flop.sch: edge-triggered set flip-flop with asynchronous reset', 0.4)
for i, (kind, net) in enumerate([('ipin', 'CK'), ('ipin', 'RB'), ('opin', 'Q'), ('opin', 'QB'), ('iopin', 'VDD'), ('iopin', 'VSS')]):
    f.port(kind, -560, -420 + 30 * i, net)
f.text(-600, -200, 'D is tied high: a rising CK sets Q, RB low clears both latches and re-arms after CK falls', 0.25)
nand2(f, -400, 0, 'H', 'CK', 'arm_b', 'hold', note='static latch gate')
nand2(f, -100, 0, 'A', 'RB', 'hold', 'arm_b', note='static latch gate')
inverter(f, 200, 0, 'A', 'arm_b', 'arm', 1.05, 0.42, note='minimum inverter')
nand2(f, 450, 0, 'S', 'CK', 'arm', 'set_b', note='set gate')
nand2(f, 750, 0, 'K', 'set_b', 'QB', 'keep', note='static latch gate')
nand2(f, 1050, 0, 'Q', 'RB', 'keep', 'QB', note='static latch gate')
inverter(f, 1350, 0, 'Q', 'QB', 'Q', 1.65, 0.65, note='drives reset and output stages')
f.write(os.path.join(ROOT, 'xschem', 'pfd_flop.sch'))
symbol(os.path.join(ROOT, 'xschem', 'pfd_flop.sym'), 'pfd_flop', [('CK', 'in'), ('RB', 'in')],
       [('Q', 'out'), ('QB', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])

# ---------------------------------------------------------------- sampler and transition leg
c = Sheet()
c.text(-600, -560, 'pfd_count.sch: tap sampler with its transition leg', 0.4)
ports = [('ipin', 'D'), ('ipin', 'CK'), ('ipin', 'CKB'), ('ipin', 'PS'), ('ipin', 'PSB'),
         ('opin', 'S'), ('opin', 'SB'), ('iopin', 'SUM'), ('iopin', 'FOOT'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    c.port(kind, -560, -500 + 30 * i, net)
c.text(-600, -120, 'Latch, transparent while CK is low, so it holds the taps as RREF rises', 0.25)
column(c, -300, 0, [
    p('MP1', 0.84, 0.15, 'VDD', 'x1', 'D', note='input pair: the tap load, as every dummy'),
    p('MP2', 0.84, 0.15, 'x1', 'SB', 'CK'),
    n('MN2', 0.42, 0.15, 'SB', 'x2', 'CKB'),
    n('MN1', 0.42, 0.15, 'x2', 'VSS', 'D')])
inverter(c, 0, 100, '3', 'SB', 'S', 0.84, 0.42, note='drives two leg gates')
column(c, 300, 0, [
    p('MP4', 0.42, 0.15, 'VDD', 'x3', 'S', note='weak keeper'),
    p('MP5', 0.42, 0.15, 'x3', 'SB', 'CKB'),
    n('MN5', 0.42, 0.15, 'SB', 'x4', 'CK'),
    n('MN4', 0.42, 0.15, 'x4', 'VSS', 'S')])
c.text(-600, 550, 'Transition leg: one unit of current from SUM while S differs from the previous sample', 0.25)
column(c, -300, 650, [
    n('MN6', 0.42, 2, 'SUM', 'y1', 'S', note='long devices set the unit current'),
    n('MN7', 0.42, 2, 'y1', 'FOOT', 'PSB')])
column(c, 100, 650, [
    n('MN8', 0.42, 2, 'SUM', 'y2', 'SB'),
    n('MN9', 0.42, 2, 'y2', 'FOOT', 'PS')])
c.write(os.path.join(ROOT, 'xschem', 'pfd_count.sch'))
symbol(os.path.join(ROOT, 'xschem', 'pfd_count.sym'), 'pfd_count', [('D', 'in'), ('CK', 'in'), ('CKB', 'in'), ('PS', 'in'), ('PSB', 'in')],
       [('S', 'out'), ('SB', 'out'), ('SUM', 'inout'), ('FOOT', 'inout'), ('VDD', 'inout'), ('VSS', 'inout')])

# ---------------------------------------------------------------- detector
s = Sheet()
s.text(-600, -700, 'pfd.sch: tri-state PFD with reset delay, enable synchroniser and harmonic block', 0.5)
ports = [('ipin', 'RREF'), ('ipin', 'FB'), ('ipin', 'EN'), ('ipin', 'P[9:1]'), ('opin', 'UP'), ('opin', 'UPB'),
         ('opin', 'DN'), ('opin', 'DNB'), ('opin', 'PRESET'), ('opin', 'RSTN'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -560, -640 + 30 * i, net)

s.text(-600, -250, 'Input buffers: RREF and FB each drive two equal inverters', 0.3)
inverter(s, -500, -150, '1', 'RREF', 'ref_b', 1.65, 0.65, note='input stage, as FB')
inverter(s, -250, -150, '2', 'ref_b', 'ck_ref', 1.65, 0.65, note='drives PFD clock')
inverter(s, 0, -150, '3', 'RREF', 'sync_b', 1.65, 0.65, note='input stage for synchroniser and samplers')
inverter(s, 250, -150, '4', 'sync_b', 'ck_sync', 1.65, 0.65, note='drives the synchroniser clocks')
inverter(s, 500, -150, '5', 'sync_b', 'ck_sample', 1.65, 0.65, note='drives nine samplers and two footers')
inverter(s, 750, -150, '6', 'FB', 'fb_b', 1.65, 0.65, note='input stage, as RREF')
inverter(s, 1000, -150, '7', 'fb_b', 'ck_fb', 1.65, 0.65, note='drives PFD clock')
inverter(s, 1250, -150, '8', 'FB', 'fb_dummy', 1.65, 0.65, note='dummy matches RREF input load')
inverter(s, 1500, -150, '9', 'EN', 'en_b', 1.05, 0.42, note='enable input stage')
inverter(s, 1750, -150, '10', 'en_b', 'en_buf', 1.05, 0.42, note='enable to first flop reset')

s.text(-600, 150, 'Phase flops, enable synchroniser on RREF (release follows an RREF edge, so the PFD misses it)', 0.3)
for k, (name, ck, rb, q, qb) in enumerate((('xup', 'ck_ref', 'rst_up_b', 'q_up', 'qb_up'),
                                           ('xdn', 'ck_fb', 'rst_dn_b', 'q_dn', 'qb_dn'),
                                           ('xsync1', 'ck_sync', 'en_buf', 'sync1', 'sync1_b'),
                                           ('xsync2', 'ck_sync', 'sync1', 'ens', 'ens_b'))):
    place(s, 'xschem/pfd_flop.sym', -400 + 350 * k, 250, f'name={name}',
          {'CK': ck, 'RB': rb, 'Q': q, 'QB': qb, 'VDD': 'VDD', 'VSS': 'VSS'})

s.text(-600, 450, 'Reset: AND of both outputs, delayed for the pump switches, held while ENS is low', 0.3)
nand2(s, -500, 550, '11', 'q_up', 'q_dn', 'both_b', note='reset detect')
inverter(s, -200, 550, '12', 'both_b', 'delay1', 0.42, 0.42, note='reset delay, pump switches settle')
inverter(s, 50, 550, '13', 'delay1', 'delay2', 0.42, 0.42, note='reset delay')
inverter(s, 300, 550, '14', 'delay2', 'delay3', 0.42, 0.42, note='reset delay')
inverter(s, 550, 550, '15', 'delay3', 'delay4', 0.42, 0.42, note='reset delay')
nand2(s, 800, 550, '16', 'delay4', 'ens', 'reset_x', note='holds flops while ENS low')
nor2(s, 1100, 550, '17', 'reset_x', 'VSS', 'rst_up_b', note='as the DN reset, input b unused')
nor2(s, 1450, 550, '32', 'reset_x', 'harm', 'rst_dn_b', note='holds the DN flop clear while forced')

s.text(-600, 900, 'Harmonic block: P1 to P9 sampled on RREF. Every neighbour pair that differs sinks one unit from SUM while RREF', 0.3)
s.text(-600, 930, 'is high, against a mirror of 2.5 units. Three transitions or more pull SUM low, which holds the DN flop clear,', 0.3)
s.text(-600, 960, 'so the UP flop is never reset and UP stays on until the line is shorter than one period.', 0.3)
inverter(s, 2000, -150, '33', 'ck_sample', 'ck_sample_b', 1.65, 0.65, note='sampler clock complement')
for k in range(1, 10):
    if k == 1:
        prev, prevb, sum_net, foot = 'VDD', 'VDD', 'ref_d', 'ref_foot'
    else:
        prev, prevb, sum_net, foot = f'smp{k - 1}', f'smpb{k - 1}', 'sum', 'sum_foot'
    place(s, 'xschem/pfd_count.sym', -400 + 320 * (k - 1), 1100, f'name=xs{k}',
          {'D': f'P[{k}]', 'CK': 'ck_sample', 'CKB': 'ck_sample_b', 'PS': prev, 'PSB': prevb,
           'S': f'smp{k}', 'SB': f'smpb{k}', 'SUM': sum_net, 'FOOT': foot, 'VDD': 'VDD', 'VSS': 'VSS'})
s.text(-600, 1260, 'the first leg has both previous inputs high, so exactly one of its paths conducts: it is the reference unit', 0.16)
column(s, -400, 1400, [
    p('MPR1', 0.84, 1, 'VDD', 'ref_d', 'ref_d', note='mirror diode, two units'),
    ])
column(s, -200, 1400, [p('MPR2', 0.84, 1, 'VDD', 'ref_d', 'ref_d')])
for k in range(5):
    column(s, 0 + 200 * k, 1400, [p(f'MPL{k + 1}', 0.84, 1, 'VDD', 'sum', 'ref_d',
                                    note='load, five units: 2.5 legs' if k == 0 else None)])
column(s, 1100, 1400, [n('MNF1', 4, 0.15, 'ref_foot', 'VSS', 'ck_sample', note='reference footer, RREF high')])
column(s, 1300, 1400, [n('MNF2', 4, 0.15, 'sum_foot', 'VSS', 'ck_sample', note='leg footer, RREF high')])
inverter(s, 1550, 1400, '34', 'sum', 'many', 0.42, 0.42, note='threshold')
nand2(s, -500, 1650, '18', 'many', 'ens', 'harm_b', note='no forcing before release')
inverter(s, -200, 1650, '19', 'harm_b', 'harm', 0.84, 0.42, note='force')
c1 = s.inst('devices/capa.sym', 100, 1700, 'name=C6 m=1 value=2f')
s.label(c1.p('p'), 'sum', dy=-10, left=False)
s.label(c1.p('m'), 'VSS', dy=10, left=False)
s.text(60, 1760, 'wire of SUM along nine cells', 0.16)

s.text(-600, 1950, 'Output buffers to the pump switch gates', 0.3)
inverter(s, -500, 2100, '20', 'q_up', 'up_m', 1.65, 0.65, note='buffer first stage')
inverter(s, -250, 2100, '21', 'up_m', 'UP', 5.5, 2, note='drives 50 fF switch gate')
inverter(s, 0, 2100, '22', 'qb_up', 'upb_m', 1.65, 0.65, note='buffer first stage')
inverter(s, 250, 2100, '23', 'upb_m', 'UPB', 5.5, 2, note='drives 50 fF switch gate')
inverter(s, 500, 2100, '24', 'q_dn', 'dn_m', 1.65, 0.65, note='buffer first stage')
inverter(s, 750, 2100, '25', 'dn_m', 'DN', 5.5, 2, note='drives 50 fF switch gate')
inverter(s, 1000, 2100, '26', 'qb_dn', 'dnb_m', 1.65, 0.65, note='buffer first stage')
inverter(s, 1250, 2100, '27', 'dnb_m', 'DNB', 5.5, 2, note='drives 50 fF switch gate')
inverter(s, 1700, 2100, '28', 'ens_b', 'preset_m', 1.65, 0.65, note='buffer first stage')
inverter(s, 1950, 2100, '29', 'preset_m', 'PRESET', 5.5, 2, note='drives the preset switches')
inverter(s, 2200, 2100, '30', 'ens', 'rstn_m', 1.65, 0.65, note='buffer first stage')
inverter(s, 2450, 2100, '31', 'rstn_m', 'RSTN', 5.5, 2, note='drives the modulator reset')

s.text(-600, 2450, 'Estimated wire loads to the pump', 0.3)
for k, net in enumerate(('UP', 'UPB', 'DN', 'DNB', 'PRESET')):
    cw = s.inst('devices/capa.sym', -500 + 200 * k, 2550, f'name=C{k + 1} m=1 value=5f')
    s.label(cw.p('p'), net, dy=-10, left=False)
    s.label(cw.p('m'), 'VSS', dy=10, left=False)
s.write(OUT)
