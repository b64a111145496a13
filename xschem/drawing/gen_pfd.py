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

# ---------------------------------------------------------------- tap sampler
c = Sheet()
c.text(-600, -560, 'pfd_sample.sch: tap sampler latch', 0.4)
ports = [('ipin', 'D'), ('ipin', 'CK'), ('ipin', 'CKB'), ('opin', 'S'), ('opin', 'SB'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    c.port(kind, -560, -500 + 30 * i, net)
c.text(-600, -120, 'Latch, transparent while CK is low, so it holds the taps as RREF rises', 0.25)
column(c, -300, 0, [
    p('MP1', 0.84, 0.15, 'VDD', 'x1', 'D', note='input pair: the tap load, as every dummy'),
    p('MP2', 0.84, 0.15, 'x1', 'SB', 'CK'),
    n('MN2', 0.42, 0.15, 'SB', 'x2', 'CKB'),
    n('MN1', 0.42, 0.15, 'x2', 'VSS', 'D')])
inverter(c, 0, 100, '3', 'SB', 'S', 0.84, 0.42, note='drives the count gates')
column(c, 300, 0, [
    p('MP4', 0.42, 0.15, 'VDD', 'x3', 'S', note='weak keeper'),
    p('MP5', 0.42, 0.15, 'x3', 'SB', 'CKB'),
    n('MN5', 0.42, 0.15, 'SB', 'x4', 'CK'),
    n('MN4', 0.42, 0.15, 'x4', 'VSS', 'S')])
c.write(os.path.join(ROOT, 'xschem', 'pfd_sample.sch'))
symbol(os.path.join(ROOT, 'xschem', 'pfd_sample.sym'), 'pfd_sample', [('D', 'in'), ('CK', 'in'), ('CKB', 'in')],
       [('S', 'out'), ('SB', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])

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
nor2(s, 1100, 550, '17', 'reset_x', 'skip', 'rst_up_b', note='as the DN reset, b skips one RREF edge')
nor2(s, 1450, 550, '32', 'reset_x', 'harm', 'rst_dn_b', note='holds the DN flop clear while forced')

s.text(-600, 900, 'Harmonic block: P1 to P9 sampled on RREF. A line of one period shows at most one run of high samples in P2 to P9, so a', 0.3)
s.text(-600, 930, 'rising step after an earlier high sample means a harmonic (three transitions or more). The count is registered', 0.3)
s.text(-600, 960, 'as RREF falls and holds the DN flop clear for a period, so UP stays on while the line is too long.', 0.3)
inverter(s, 2000, -150, '33', 'ck_sample', 'ck_sample_b', 1.65, 0.65, note='sampler clock complement')
for k in range(1, 10):
    place(s, 'xschem/pfd_sample.sym', -400 + 320 * (k - 1), 1100, f'name=xs{k}',
          {'D': f'P[{k}]', 'CK': 'ck_sample', 'CKB': 'ck_sample_b', 'S': f'smp{k}', 'SB': f'smpb{k}',
           'VDD': 'VDD', 'VSS': 'VSS'})
s.text(-600, 1250, 'P1 stays out of the count: it leads the sampling clock by up to 170 ps at slow_cold, so near lock its edge', 0.2)
s.text(-600, 1270, 'falls inside the latch aperture and its sample is a guess.', 0.2)
seen = {2: 'smp2'}
for k in range(3, 8):
    seen[k] = f'seen{k}'
    place(s, 'sky130_stdcells/or2_1.sym', -400 + 250 * (k - 3), 1300, f'name=xseen{k} {STD}',
          {'A': seen[k - 1], 'B': f'smp{k}', 'X': seen[k]})
for k in range(4, 10):
    place(s, 'sky130_stdcells/and3_1.sym', -400 + 250 * (k - 4), 1450, f'name=xrun{k} {STD}',
          {'A': f'smp{k}', 'B': f'smpb{k - 1}', 'C': seen[k - 2], 'X': f'run{k}'})
place(s, 'sky130_stdcells/or3_1.sym', 1500, 1300, f'name=xmany1 {STD}',
      {'A': 'run4', 'B': 'run5', 'C': 'run6', 'X': 'many_a'})
place(s, 'sky130_stdcells/or3_1.sym', 1500, 1450, f'name=xmany2 {STD}',
      {'A': 'run7', 'B': 'run8', 'C': 'run9', 'X': 'many_b'})
place(s, 'sky130_stdcells/or2_1.sym', 1800, 1375, f'name=xmany3 {STD}',
      {'A': 'many_a', 'B': 'many_b', 'X': 'many'})
place(s, 'sky130_stdcells/dfxtp_1.sym', 2100, 1375, f'name=xharm {STD}',
      {'CLK': 'ck_sample_b', 'D': 'many', 'Q': 'many_q'})
nand2(s, -500, 1650, '18', 'many_q', 'ens', 'harm_b', note='no forcing before release')
inverter(s, -200, 1650, '19', 'harm_b', 'harm', 0.84, 0.42, note='force')

s.text(-600, 1800, 'Edge skip: P3, P5 and P7 low as RREF rises and P5 high as it falls mean a line shorter than two thirds of a period.', 0.3)
s.text(-600, 1830, 'The UP flop is then held clear through one RREF edge, once, so that each FB edge pairs with the RREF edge after it.', 0.3)
nandn(s, 400, 1650, 'K', ['P[5]', 'smpb3', 'smpb5', 'smpb7'], 'short_b', note='P5 live, the others held')
inverter(s, 950, 1650, '35', 'short_b', 'short', 0.84, 0.42, note='minimum inverter')
place(s, 'sky130_stdcells/dfxtp_1.sym', 1300, 1700, f'name=xshort1 {STD}',
      {'CLK': 'ck_sample_b', 'D': 'short', 'Q': 'short1'})
place(s, 'sky130_stdcells/and2_1.sym', 1450, 1850, f'name=xarm {STD}',
      {'A': 'short1', 'B': 'ens', 'X': 'short1_en'})
s.text(1450, 1950, 'armed only after release, so a short line in preset does not spend the skip', 0.16)
place(s, 'sky130_stdcells/dfxtp_1.sym', 1600, 1700, f'name=xshort2 {STD}',
      {'CLK': 'ck_sample_b', 'D': 'short1_en', 'Q': 'short2'})
place(s, 'sky130_stdcells/and3b_1.sym', 1900, 1700, f'name=xskip {STD}',
      {'A_N': 'short2', 'B': 'short1', 'C': 'ens', 'X': 'skip'})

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
