#!/usr/bin/env python3
# ==============================================================================
# comparator.py   types out comparator.sch from its device table
# ==============================================================================
from pathlib import Path

# end and shared diffusion lengths in um, as the kit's model assumes
Z1, Z2 = 0.34, 0.38


def junctions(w, ng):
    wf = w / ng
    if ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def fmt(x):
    return ('%.3f' % x).rstrip('0').rstrip('.')


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# Matched devices are repeated as unit instances, because the kit draws its
# length and width error once per instance.

V, G = 'VDD', 'VSS'
PAIR_UNITS = 4
LATCH_UNITS = 2

# name, type, drain, gate, source, bulk, W, L, fingers, reason for the size
devs = [
    ('MSWP', 'n', 'INTP', 'EN', 'INP', G, 2, 0.13, 1,
     '2u, about 2 fF on the node while open'),
    ('MSWN', 'n', 'INTN', 'EN', 'INN', G, 2, 0.13, 1, 'same as MSWP'),
    ('MHP', 'n', 'INTP', 'ENB', G, G, 0.3, 0.13, 1,
     'minimum, holds the gate at VSS while isolated'),
    ('MHN', 'n', 'INTN', 'ENB', G, G, 0.3, 0.13, 1, 'same as MHP'),

    ('MEP', 'p', 'ENB', 'EN', V, V, 0.6, 0.13, 1, 'static, near minimum'),
    ('MEN', 'n', 'ENB', 'EN', G, G, 0.3, 0.13, 1, 'static, minimum'),
    ('MGP1', 'p', 'GP', 'CLK', V, V, 2, 0.13, 1,
     'stacked, wide for the evaluate edge'),
    ('MGP2', 'p', 'EVAL', 'ENB', 'GP', V, 2, 0.13, 1, 'same as MGP1'),
    ('MGN1', 'n', 'EVAL', 'CLK', G, G, 0.6, 0.13, 1, 'reset edge is not critical'),
    ('MGN2', 'n', 'EVAL', 'ENB', G, G, 0.6, 0.13, 1, 'same as MGN1'),
    ('MCP', 'p', 'CLKI', 'EVAL', V, V, 1.5, 0.13, 1, 'reset edge is not critical'),
    ('MCN', 'n', 'CLKI', 'EVAL', G, G, 3, 0.13, 1,
     'drives the tail and reset gates'),

    ('MBU', 'p', 'BIAS', 'EN', V, V, 0.3, 0.13, 1,
     'minimum, shuts the preamplifier off while isolated'),
    ('MBD', 'p', 'BIAS', 'BIAS', V, V, 2, 1, 1, 'L 1u, same as MPT'),
    ('MBS', 'n', 'BIASLOW', 'EN', G, G, 1, 0.13, 1,
     'opens the bias branch while isolated'),
    ('MPT', 'p', 'PTAIL', 'BIAS', V, V, 12.5, 1, 1,
     '6.25 times MBD, AP and AN near 0.33 V at tt'),
]

for i in range(PAIR_UNITS):
    unit = 'ABCDEFGH'[i]
    devs.append(('MPP' + unit, 'p', 'AP', 'INTP', 'PTAIL', V, 30, 0.6, 6,
                 '4 x 30u x 0.6u, 72 um2 for Vth, weak inversion for gain'
                 if i == 0 else 'unit of MPPA'))
for i in range(PAIR_UNITS):
    unit = 'ABCDEFGH'[i]
    devs.append(('MPN' + unit, 'p', 'AN', 'INTN', 'PTAIL', V, 30, 0.6, 6,
                 'same as MPPA'))

devs.append(('MT', 'p', 'TAIL', 'CLKI', V, V, 1.5, 0.13, 1,
             'small, keeps the pair near weak inversion'))
for i in range(LATCH_UNITS):
    unit = 'AB'[i]
    devs.append(('M1' + unit, 'p', 'X1', 'AP', 'TAIL', V, 24, 0.5, 2,
                 '2 x 24u x 0.5u, wide for gain ahead of the latch'
                 if i == 0 else 'unit of M1A'))
for i in range(LATCH_UNITS):
    unit = 'AB'[i]
    devs.append(('M2' + unit, 'p', 'X2', 'AN', 'TAIL', V, 24, 0.5, 2,
                 'same as M1A'))

devs += [
    ('M3', 'p', 'OUT1', 'OUT2', 'X1', V, 8, 0.3, 1,
     'L 0.3u, 2.4 um2 against latch offset'),
    ('M4', 'p', 'OUT2', 'OUT1', 'X2', V, 8, 0.3, 1, 'same as M3'),
    ('M5', 'n', 'OUT1', 'OUT2', G, G, 4, 0.3, 1,
     'L 0.3u, 1.2 um2 against latch offset'),
    ('M6', 'n', 'OUT2', 'OUT1', G, G, 4, 0.3, 1, 'same as M5'),
    ('MR1', 'n', 'X1', 'CLKI', G, G, 1, 0.13, 1, 'clears X1 within a reset phase'),
    ('MR2', 'n', 'X2', 'CLKI', G, G, 1, 0.13, 1, 'same as MR1'),
    ('MR3', 'n', 'OUT1', 'CLKI', G, G, 1, 0.13, 1, 'clears OUT1 within a reset phase'),
    ('MR4', 'n', 'OUT2', 'CLKI', G, G, 1, 0.13, 1, 'same as MR3'),

    ('MBP1', 'p', 'SETB', 'OUT1', V, V, 1, 0.13, 1,
     'trip near VDD/2, above the losing side'),
    ('MBN1', 'n', 'SETB', 'OUT1', G, G, 0.5, 0.13, 1, 'same load on both outputs'),
    ('MBP2', 'p', 'RSTB', 'OUT2', V, V, 1, 0.13, 1, 'same as MBP1'),
    ('MBN2', 'n', 'RSTB', 'OUT2', G, G, 0.5, 0.13, 1, 'same as MBN1'),

    ('MLP1', 'p', 'QH', 'SETB', V, V, 0.6, 0.13, 1, 'NAND latch, near minimum'),
    ('MLP2', 'p', 'QH', 'QL', V, V, 0.6, 0.13, 1, 'same as MLP1'),
    ('MLN1', 'n', 'QH', 'SETB', 'LA', G, 0.8, 0.13, 1, 'stacked, wider than the PMOS'),
    ('MLN2', 'n', 'LA', 'QL', G, G, 0.8, 0.13, 1, 'same as MLN1'),
    ('MLP3', 'p', 'QL', 'RSTB', V, V, 0.6, 0.13, 1, 'same as MLP1'),
    ('MLP4', 'p', 'QL', 'QH', V, V, 0.6, 0.13, 1, 'same as MLP1'),
    ('MLN3', 'n', 'QL', 'RSTB', 'LB', G, 0.8, 0.13, 1, 'same as MLN1'),
    ('MLN4', 'n', 'LB', 'QH', G, G, 0.8, 0.13, 1, 'same as MLN1'),

    ('MOP', 'p', 'DOUT', 'QL', V, V, 1.2, 0.13, 1,
     'drives the mux and logic input'),
    ('MON', 'n', 'DOUT', 'QL', G, G, 0.6, 0.13, 1, 'same as MOP'),
]

# name, plus, minus, W, L in um, reason for the size
resistors = [
    ('RB', 'BIAS', 'BIASLOW', 0.5, 70, 'about 40 kohm, 12 uA at tt'),
    ('RLP', 'AP', G, 2, 70, 'about 10 kohm, 140 um2 for matching'),
    ('RLN', 'AN', G, 2, 70, 'same as RLP'),
]

caps = [
    ('CWP', 'INP', 1),
    ('CWN', 'INN', 1),
    ('CIP', 'INTP', 2),
    ('CIN', 'INTN', 2),
    ('CPT', 'PTAIL', 2),
    ('CAP', 'AP', 2),
    ('CAN', 'AN', 2),
    ('CT', 'TAIL', 2),
    ('CX1', 'X1', 1),
    ('CX2', 'X2', 1),
    ('CO1', 'OUT1', 1),
    ('CO2', 'OUT2', 1),
]

pins = [('INP', 'ipin'), ('INN', 'ipin'), ('CLK', 'ipin'), ('EN', 'ipin'),
        ('DOUT', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]

sections = {'MSWP': 'input isolation', 'MEP': 'enable and clock gate',
            'MBU': 'preamplifier bias', 'MPPA': 'preamplifier',
            'MT': 'StrongARM latch', 'MBP1': 'output inverters',
            'MLP1': 'SR latch', 'MOP': 'output driver'}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

out = []
w = out.append
w('v {xschem version=3.4.7 file_version=1.2}')
for k in 'GKVSE':
    w('%s {}' % k)
w('T {comparator  isolated preamplifier, PMOS-input StrongARM, SR latch} 0 -420 0 0 0.4 0.4 {}')
w('T {generated by comparator.py, do not edit} 0 -470 0 0 0.25 0.25 {}')
w('T {AP falls when INP rises, so OUT1 goes high and DOUT follows when INP is above INN} 600 -320 0 0 0.25 0.25 {}')
w('T {the preamplifier gain divides the latch offset, and its 0.33 V output keeps the StrongARM pair saturated longer than the 0.09 V node would} 600 -290 0 0 0.25 0.25 {}')
for i, (p, kind) in enumerate(pins):
    flip = '1' if kind != 'opin' else '0'
    w('C {%s.sym} 0 %d 0 %s {name=p%d lab=%s}' % (kind, -320 + 30 * i, flip, i + 1, p))

lab = [0]


def label(x, y, net, flip=0):
    lab[0] += 1
    w('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, lab[0], net))


col, row = 0, 0
DX, DY = 650, 200
for d in devs:
    name, t, D, Gt, Sn, B, W, L, ng, why = d
    if name in sections:
        if col or row:
            row += 1
        col = 0
        w('T {%s} %d %d 0 0 0.35 0.35 {}' % (sections[name], 0, row * DY - 10))
    x = 200 + col * DX
    y = row * DY + 100
    a_s, a_d, p_s, p_d = junctions(W, ng)
    sym = 'sg13_lv_pmos' if t == 'p' else 'sg13_lv_nmos'
    w(('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n'
       'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"\n'
       'as=%sp ad=%sp ps=%su pd=%su}') % (sym, x, y, name, fmt(L), fmt(W), ng, sym,
                                           fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d)))
    if t == 'p':
        label(x + 20, y + 30, D, 1); label(x - 20, y, Gt, 0)
        label(x + 20, y - 30, Sn, 1); label(x + 20, y, B, 1)
    else:
        label(x + 20, y - 30, D, 1); label(x - 20, y, Gt, 0)
        label(x + 20, y + 30, Sn, 1); label(x + 20, y, B, 1)
    w('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x - 60, y + 45))
    col += 1
    if col == 5:
        col = 0; row += 1

row += 1
w('T {preamplifier loads and bias resistor} 0 %d 0 0 0.35 0.35 {}' % (row * DY - 10))
for i, (name, plus, minus, W, L, why) in enumerate(resistors):
    x = 200 + i * DX
    y = row * DY + 100
    w('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=rppd body=VSS spiceprefix=X b=0 m=1}'
      % (x, y, name, fmt(W), fmt(L)))
    label(x, y - 30, plus, 0); label(x, y + 30, minus, 0)
    w('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x - 60, y + 45))

row += 1
w('T {wire estimates until drawn} 0 %d 0 0 0.35 0.35 {}' % (row * DY - 10))
for i, (name, net, c) in enumerate(caps):
    x = 200 + i * 120
    y = row * DY + 100
    w('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%sf spiceprefix=X}' % (x, y, name, fmt(c)))
    label(x, y - 30, net, 1); label(x, y + 30, G, 1)

Path(__file__).with_name('comparator.sch').write_text('\n'.join(out) + '\n')
