"""Bias generator schematic"""

import os
import sys

GEO = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# name, model, d, g, s, b, W, L, nf, x, y, note
N, NL, P, PL, PH = 'nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_lvt', 'pfet_01v8_hvt'
COL = 560
def cx(i):
    return i * COL

MOS = [
    # core, branch with the NMOS diode
    ('M3', P, 'p1', 'pbias', 'vdd', 'vdd', 48, 1, 8, cx(0), -400, 'regular Vt, moderate inversion'),
    ('M3c', PL, 'nbias', 'pcas', 'p1', 'vdd', 24, 0.5, 6, cx(0), -300, 'wide for a low Vdsat'),
    ('M1c', NL, 'nbias', 'ncas', 'n1', 'vss', 4, 0.5, 2, cx(0), -100, 'LVT, see note'),
    ('M1', N, 'n1', 'nbias', 'vss', 'vss', 10, 2, 4, cx(0), 0, 'L=2 for matching and low lambda'),
    # core, branch with the PMOS diode
    ('M4', P, 'p2', 'pbias', 'vdd', 'vdd', 48, 1, 8, cx(1), -400, 'same as M3'),
    ('M4c', PL, 'pbias', 'pcas', 'p2', 'vdd', 24, 0.5, 6, cx(1), -300, 'same as M3c'),
    ('M2c', NL, 'pbias', 'ncas', 'n2', 'vss', 4, 0.5, 2, cx(1), -100, 'same as M1c'),
    ('M2', N, 'n2', 'nbias', 'rb', 'vss', 40, 2, 16, cx(1), 0, '4x M1'),
    # NMOS cascode bias, half current
    ('M5', P, 'p5', 'pbias', 'vdd', 'vdd', 24, 1, 4, cx(2), -400, 'half of M3'),
    ('M5c', PL, 'ncas', 'pcas', 'p5', 'vdd', 12, 0.5, 3, cx(2), -300, 'half of M3c'),
    ('Mx', N, 'ncas', 'ncas', 'rn', 'vss', 2, 0.5, 1, cx(2), -100, 'half of M1c, regular Vt'),
    # PMOS cascode bias, half current
    ('My', PL, 'pcas', 'pcas', 'rp', 'vdd', 12, 0.5, 3, cx(3), -400, 'half of M3c'),
    ('M6c', NL, 'pcas', 'ncas', 'n6', 'vss', 2, 0.5, 1, cx(3), -100, 'half of M1c'),
    ('M6', N, 'n6', 'nbias', 'vss', 'vss', 5, 2, 2, cx(3), 0, 'half of M1 in W, 4.2 uA (model bin)'),
    # vbn replica, 35 uA
    ('M7', P, 'p7', 'pbias', 'vdd', 'vdd', 168, 1, 28, cx(4), -400, '3.5x M3'),
    ('M7c', PL, 'vbn', 'pcas', 'p7', 'vdd', 84, 0.5, 21, cx(4), -300, '3.5x M3c'),
    ('Mbn', N, 'vbn', 'vbn', 'vss', 'vss', 8, 1, 1, cx(4), 0, 'OTA sink density, 4.375 uA/um at L=1'),
    # vcn replica, 10 uA
    ('M8', P, 'p8', 'pbias', 'vdd', 'vdd', 48, 1, 8, cx(5), -400, '1x M3'),
    ('M8c', PL, 'vcn', 'pcas', 'p8', 'vdd', 24, 0.5, 6, cx(5), -300, '1x M3c'),
    ('Mcn', N, 'vcn', 'vcn', 'rcn', 'vss', 2.67, 0.35, 1, cx(5), -100, 'booster NMOS cascode replica'),
    # vrefn replica, 10.5 uA
    ('M9', P, 'p9', 'pbias', 'vdd', 'vdd', 50.8, 1, 8, cx(6), -400, '1.05x M3, trimmed in W'),
    ('M9c', PL, 'vrefn', 'pcas', 'p9', 'vdd', 25.2, 0.5, 6, cx(6), -300, '1.05x M3c'),
    ('Mrefn', N, 'vrefn', 'vrefn', 'rrn', 'vss', 2, 0.35, 1, cx(6), -100, 'main NMOS cascode replica'),
    # vbp replica, 21.9 uA
    ('Mbp', P, 'vbp', 'vbp', 'vdd', 'vdd', 9, 0.5, 1, cx(7), -400, 'OTA source density, 2.43 uA/um'),
    ('M10c', NL, 'vbp', 'ncas', 'n10', 'vss', 8.68, 0.5, 4, cx(7), -100, 'same density as M1c'),
    ('M10', N, 'n10', 'nbias', 'vss', 'vss', 21.72, 2, 8, cx(7), 0, '2.19x M1, trimmed in W'),
    # vcp replica, 10 uA, no cascode: vcp is near 0.3 V at ss_cold
    ('Mcp', P, 'vcp', 'vcp', 'rcp', 'vdd', 5.33, 0.35, 1, cx(8), -400, 'booster PMOS cascode replica'),
    ('M11', N, 'vcp', 'nbias', 'vss', 'vss', 9.76, 2, 4, cx(8), 0, 'no cascode, W trimmed for its Vds'),
    # vrefp replica, 10.5 uA
    ('Mrefp', PL, 'vrefp', 'vrefp', 'rrp', 'vdd', 4.8, 0.35, 1, cx(9), -400, 'main PMOS cascode replica, 2.19 uA/um'),
    ('M12c', NL, 'vrefp', 'ncas', 'n12', 'vss', 4.2, 0.5, 2, cx(9), -100, '1.05x M1c'),
    ('M12', N, 'n12', 'nbias', 'vss', 'vss', 10.46, 2, 4, cx(9), 0, '1.05x M1, trimmed in W'),
    # start-up
    ('MS1', P, 'pullup', 'vss', 'vdd', 'vdd', 0.55, 20, 1, cx(10), -400, 'weak, limits the start-up current'),
    ('MS2', PH, 'start', 'vrefn', 'pullup', 'vdd', 0.42, 1, 1, cx(10), -300, 'HVT, off once vrefn is up'),
    ('MS3', N, 'start', 'ncas', 'vss', 'vss', 0.42, 4, 1, cx(10), 0, 'weak, releases late'),
    ('MS4', N, 'pbias', 'start', 'vss', 'vss', 0.42, 1, 1, cx(10) + 300, 0, 'pulls pbias low'),
    ('MS5', N, 'pcas', 'start', 'vss', 'vss', 0.42, 1, 1, cx(10) + 600, 0, 'pulls pcas low'),
]

# name, P net, M net, L, x, y, note  (res_high_po W=1, body on vss)
RES = [
    ('Rb', 'rb', 'vss', 18.7, cx(1), 100, 'about 6.4 kohm, 10 uA at tt'),
    ('Rn', 'rn', 'vss', 91.1, cx(2), 0, '30 kohm, 0.15 V at 5 uA'),
    ('Rp', 'vdd', 'rp', 183.4, cx(3), -500, '60 kohm, 0.25 V at 4.2 uA'),
    ('Rcn', 'rcn', 'vss', 75.75, cx(5), 0, '25 kohm'),
    ('Rrn', 'rrn', 'vss', 72.7, cx(6), 0, '24 kohm'),
    ('Rcp', 'vdd', 'rcp', 75.75, cx(8), -500, '25 kohm'),
    ('Rrp', 'vdd', 'rrp', 72.7, cx(9), -500, '24 kohm'),
]

# name, c0 net, c1 net, W=L, x, y
MIM = [
    ('Cbn', 'vbn', 'vss', 22, cx(4) + 300, 150),
    ('Cbp', 'vbp', 'vdd', 22, cx(7) + 300, -550),
]

OUTS = ['vbn', 'vbp', 'vcn', 'vcp', 'vrefn', 'vrefp']

NOTES = [
    ('Bias generator', -400, -900, 0.5),
]

TEXTS = [
    ('Beta multiplier (M1, M2, Rb) with wide-swing cascoded mirrors. Each output is a\n'
     'diode replica of the device it biases, fed by a mirror of the core current.\n'
     'The currents therefore follow the constant-gm reference over corners.', -400, -840, 0.25),
    ('M3 and M4 are regular Vt. With LVT the diode M4 leaves M4c in triode at ff_hot.\n'
     'M1c, M2c, M6c, M10c and M12c are LVT while Mx is regular Vt. The Vt difference\n'
     'keeps M1 and M2 out of triode at low current, which removes a stable state\n'
     'near 0.2 uA that otherwise appears at ss_cold and 1.6 V.\n'
     'ngspice picks the model bin from the total W, so every mirror device that sets\n'
     'an output current is wider than 7 um, like M1 and M3.', cx(2) - 100, -900, 0.25),
    ('Start-up. While ncas and vrefn are low, start is pulled up through MS1 and MS2,\n'
     'and MS4 and MS5 pull pbias and pcas down. Once running, MS2 is cut off and MS3\n'
     'holds start at vss, so the branch draws only leakage.', cx(9), -840, 0.25),
]


def mos(e, lines, pins):
    name, model, d, g, s, b, w, l, nf, x, y, note = e
    lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1\n'
                 f'{GEO} model={model} spiceprefix=X}}')
    if model.startswith('n'):
        top, bottom = d, s
    else:
        top, bottom = s, d
    pins.append((x + 20, y - 30, top, 1))
    pins.append((x - 20, y, g, 0))
    pins.append((x + 20, y + 30, bottom, 1))
    pins.append((x + 20, y, b, 1))
    lines.append(f'T {{{note}}} {x + 140} {y - 5} 0 0 0.2 0.2 {{}}')


def main():
    lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
             'T {Generated by draw_bias.py from its device table. Edit the script, not this file.}'
             ' -300 -700 0 0 0.2 0.2 {}']
    for text, x, y, size in NOTES + TEXTS:
        lines.append(f'T {{{text}}} {x} {y} 0 0 {size} {size} {{}}')
    ports = [('iopin', 'vdd'), ('iopin', 'vss')] + [('opin', o) for o in OUTS]
    for i, (kind, lab) in enumerate(ports):
        flip = 1 if kind == 'iopin' else 0
        lines.append(f'C {{{kind}.sym}} -300 {-600 + 20 * i} 0 {flip} {{name=p{i + 1} lab={lab}}}')
    pins = []
    for e in MOS:
        mos(e, lines, pins)
    for name, top, bottom, l, x, y, note in RES:
        lines.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x + 20} {y + 30} 0 0 {{name={name}\n'
                     f'W=1\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}')
        pins.append((x + 20, y, top, 1))
        pins.append((x + 20, y + 60, bottom, 1))
        pins.append((x, y + 30, 'vss', 0))
        lines.append(f'T {{{note}}} {x + 140} {y + 25} 0 0 0.2 0.2 {{}}')
    for name, top, bottom, w, x, y in MIM:
        lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={w} MF=1 spiceprefix=X}}')
        pins.append((x, y - 30, top, 1))
        pins.append((x, y + 30, bottom, 1))
        lines.append(f'T {{about 1 pF against kickback}} {x + 140} {y - 5} 0 0 0.2 0.2 {{}}')
    for i, o in enumerate(OUTS):
        x, y = -300 + 160 * i, 300
        lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name=Cwire_{o} m=1 value=20f}}')
        pins.append((x, y - 30, o, 1))
        pins.append((x, y + 30, 'vss', 1))
    lines.append('T {estimated wire loads} -300 380 0 0 0.2 0.2 {}')
    for i, (x, y, lab, flip) in enumerate(pins):
        lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{i + 1} lab={lab}}}')
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    path = os.path.join(folder, 'bias.sch')
    print('writing', path)
    open(path, 'w').write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main()
