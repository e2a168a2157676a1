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
    s = ('%.3f' % x).rstrip('0').rstrip('.')
    return s

V, G = 'VDD', 'VSS'
# name, type, drain, gate, source, bulk, W, L, fingers, reason for the size
devs = [
    ('MSWP', 'n', 'INTP', 'EN', 'INP', G, 4, 0.13, 1,
     '4u settles the gate node in a reset phase, about 4 fF open'),
    ('MSWN', 'n', 'INTN', 'EN', 'INN', G, 4, 0.13, 1, 'same as MSWP'),
    ('MHP', 'n', 'INTP', 'ENB', G, G, 0.3, 0.13, 1,
     'minimum, holds the gate at VSS while isolated'),
    ('MHN', 'n', 'INTN', 'ENB', G, G, 0.3, 0.13, 1, 'same as MHP'),
    ('MCP1', 'p', V, 'INTP', V, V, 12, 6, 2,
     'about 0.5 pF, keeps the tail kick off the switch'),
    ('MCP2', 'p', V, 'INTN', V, V, 12, 6, 2, 'same as MCP1'),
    ('MEP', 'p', 'ENB', 'EN', V, V, 0.6, 0.13, 1, 'static, near minimum'),
    ('MEN', 'n', 'ENB', 'EN', G, G, 0.3, 0.13, 1, 'static, minimum'),
    ('MGP1', 'p', 'GP', 'CLK', V, V, 4, 0.13, 1,
     'stacked, wide for the evaluate edge'),
    ('MGP2', 'p', 'EVAL', 'ENB', 'GP', V, 4, 0.13, 1, 'same as MGP1'),
    ('MGN1', 'n', 'EVAL', 'CLK', G, G, 0.6, 0.13, 1, 'reset edge is not critical'),
    ('MGN2', 'n', 'EVAL', 'ENB', G, G, 0.6, 0.13, 1, 'same as MGN1'),
    ('MCP', 'p', 'CLKI', 'EVAL', V, V, 1.5, 0.13, 1, 'reset edge is not critical'),
    ('MCN', 'n', 'CLKI', 'EVAL', G, G, 3, 0.13, 1,
     'drives the tail and reset gates'),
    ('MT', 'p', 'TAIL', 'CLKI', V, V, 4, 0.13, 1,
     'limits the pair current, speed against gm/Id'),
    ('M1', 'p', 'D1', 'INTP', 'TAIL', V, 32, 1.5, 4,
     '48 um2 for Vth, L 1.5u for length mismatch'),
    ('M2', 'p', 'D2', 'INTN', 'TAIL', V, 32, 1.5, 4, 'same as M1'),
    ('MD1', 'p', V, V, V, V, 8, 1.5, 1, 'dummy finger at the row end'),
    ('MD2', 'p', V, V, V, V, 8, 1.5, 1, 'dummy finger at the row end'),
    ('MR1', 'n', 'D1', 'CLKI', G, G, 2, 1, 1,
     'long, its release edge sets offset'),
    ('MR2', 'n', 'D2', 'CLKI', G, G, 2, 1, 1, 'same as MR1'),
    ('M7', 'n', 'X1', 'D1', G, G, 8, 1, 2,
     '8 um2, offset divided by the preamplifier gain'),
    ('M8', 'n', 'X2', 'D2', G, G, 8, 1, 2, 'same as M7'),
    ('MD3', 'n', G, G, G, G, 4, 1, 1, 'dummy finger at the row end'),
    ('MD4', 'n', G, G, G, G, 4, 1, 1, 'dummy finger at the row end'),
    ('M3', 'n', 'OUT1', 'OUT2', 'X1', G, 2, 0.35, 1,
     'L 0.35u, matching against output load'),
    ('M4', 'n', 'OUT2', 'OUT1', 'X2', G, 2, 0.35, 1, 'same as M3'),
    ('M5', 'p', 'OUT1', 'OUT2', V, V, 3, 0.13, 1,
     'small offset weight, short for speed'),
    ('M6', 'p', 'OUT2', 'OUT1', V, V, 3, 0.13, 1, 'same as M5'),
    ('MP1', 'p', 'OUT1', 'EVAL', V, V, 1, 0.13, 1,
     'precharges OUT1 within a reset phase'),
    ('MP2', 'p', 'OUT2', 'EVAL', V, V, 1, 0.13, 1, 'same as MP1'),
    ('MP3', 'p', 'X1', 'EVAL', V, V, 1, 0.13, 1,
     'clears X1, no memory between cycles'),
    ('MP4', 'p', 'X2', 'EVAL', V, V, 1, 0.13, 1, 'same as MP3'),
    ('MBP1', 'p', 'SET', 'OUT2', V, V, 0.5, 0.13, 1,
     'weak PMOS, trip below the losing side'),
    ('MBN1', 'n', 'SET', 'OUT2', G, G, 1.2, 0.13, 1, 'same load on both outputs'),
    ('MBP2', 'p', 'RST', 'OUT1', V, V, 0.5, 0.13, 1, 'same as MBP1'),
    ('MBN2', 'n', 'RST', 'OUT1', G, G, 1.2, 0.13, 1, 'same as MBN1'),
    ('MLP1', 'p', 'LA', 'RST', V, V, 1, 0.13, 1, 'stacked, twice the NMOS'),
    ('MLP2', 'p', 'QH', 'QL', 'LA', V, 1, 0.13, 1, 'same as MLP1'),
    ('MLN1', 'n', 'QH', 'RST', G, G, 0.4, 0.13, 1, 'NOR latch, near minimum'),
    ('MLN2', 'n', 'QH', 'QL', G, G, 0.4, 0.13, 1, 'same as MLN1'),
    ('MLP3', 'p', 'LB', 'SET', V, V, 1, 0.13, 1, 'same as MLP1'),
    ('MLP4', 'p', 'QL', 'QH', 'LB', V, 1, 0.13, 1, 'same as MLP1'),
    ('MLN3', 'n', 'QL', 'SET', G, G, 0.4, 0.13, 1, 'same as MLN1'),
    ('MLN4', 'n', 'QL', 'QH', G, G, 0.4, 0.13, 1, 'same as MLN1'),
    ('MOP', 'p', 'DOUT', 'QL', V, V, 1.2, 0.13, 1,
     'drives the mux and logic input'),
    ('MON', 'n', 'DOUT', 'QL', G, G, 0.6, 0.13, 1, 'same as MOP'),
]

caps = [
    ('CWP', 'INP', 1),
    ('CWN', 'INN', 1),
    ('CIP', 'INTP', 2),
    ('CIN', 'INTN', 2),
    ('CD1', 'D1', 1),
    ('CD2', 'D2', 1),
    ('CX1', 'X1', 1),
    ('CX2', 'X2', 1),
    ('CO1', 'OUT1', 1),
    ('CO2', 'OUT2', 1),
]

pins = [('INP', 'ipin'), ('INN', 'ipin'), ('CLK', 'ipin'), ('EN', 'ipin'),
        ('DOUT', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]

out = []
w = out.append
w('v {xschem version=3.4.7 file_version=1.2}')
for k in 'GKVSE':
    w('%s {}' % k)
w('T {comparator  isolated PMOS-input dynamic comparator, SR latch} 0 -420 0 0 0.4 0.4 {}')
w('T {generated by comparator.py, do not edit} 0 -470 0 0 0.25 0.25 {}')
w('T {D1 and D2 integrate from VSS while CLK is low, OUT2 falls when INP is above INN} 600 -320 0 0 0.25 0.25 {}')
w('T {the gate capacitors hold INTP and INTN against the tail step, so switch mismatch stays out of the offset} 600 -290 0 0 0.25 0.25 {}')
for i, (p, kind) in enumerate(pins):
    flip = '1' if kind != 'opin' else '0'
    w('C {%s.sym} 0 %d 0 %s {name=p%d lab=%s}' % (kind, -320 + 30 * i, flip, i + 1, p))

sections = {'MSWP': 'input isolation', 'MEP': 'clock gate', 'MT': 'preamplifier',
            'M7': 'latch', 'MBP1': 'output inverters', 'MLP1': 'SR latch', 'MOP': 'output driver'}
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
        ys = row * DY
        w('T {%s} %d %d 0 0 0.35 0.35 {}' % (sections[name], 0, ys - 10))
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
ys = row * DY
w('T {wire estimates until drawn} 0 %d 0 0 0.35 0.35 {}' % (ys - 10))
for i, (name, net, c) in enumerate(caps):
    x = 200 + i * 120
    y = ys + 100
    w('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%sf spiceprefix=X}' % (x, y, name, fmt(c)))
    label(x, y - 30, net, 1); label(x, y + 30, G, 1)

Path(__file__).with_name('comparator.sch').write_text('\n'.join(out) + '\n')
