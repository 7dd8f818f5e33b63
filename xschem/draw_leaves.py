#!/usr/bin/env python3
# ============================================================================
# draw_leaves.py   types out the two xschem leaf schematics
# ============================================================================
# cicada_core.sch and mode_driver.sch are written by this script, so change
# a size here and run "python3 xschem/draw_leaves.py xschem".

import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NFET_JUNCTION = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n"
)

# pin offsets of the symbols used (rotation 0, no flip) and the stub direction
PINS = {
    'sky130_fd_pr/nfet_01v8.sym': {'D': (20, -30, 'up'), 'G': (-20, 0, 'left'),
                                   'S': (20, 30, 'down'), 'B': (20, 0, 'right')},
    'sky130_fd_pr/pfet_01v8.sym': {'S': (20, -30, 'up'), 'G': (-20, 0, 'left'),
                                   'D': (20, 30, 'down'), 'B': (20, 0, 'right')},
    'sky130_fd_pr/cap_mim_m3_1.sym': {'c0': (0, -30, 'up'), 'c1': (0, 30, 'down')},
    'sky130_fd_pr/res_generic_po.sym': {'P': (0, -30, 'up'), 'M': (0, 30, 'down')},
    'devices/capa.sym': {'p': (0, -30, 'up'), 'm': (0, 30, 'down')},
}

STUB = 20
# lab_pin orientation (rot, flip) so that its text sits beyond the stub end
LABEL_ORIENT = {'left': (0, 0), 'right': (0, 1), 'up': (0, 1), 'down': (0, 1)}


class Sheet:
    def __init__(self):
        self.lines = []
        self.texts = []
        self.wires = []
        self.comps = []
        self.label_count = 0

    def text(self, x, y, s, size=0.3, layer=None):
        props = '{layer=%d}' % layer if layer is not None else '{}'
        self.texts.append('T {%s} %g %g 0 0 %g %g %s' % (s, x, y, size, size, props))

    def line(self, x1, y1, x2, y2, layer=4):
        self.lines.append('L %d %g %g %g %g {}' % (layer, x1, y1, x2, y2))

    def title(self, x, y, s, width):
        self.text(x, y, s, 0.4)
        self.line(x, y + 30, x + width, y + 30)

    def banner(self, x, y, name, description, width):
        self.line(x, y, x + width, y)
        self.text(x + 10, y + 10, name, 0.5)
        self.text(x + 10, y + 45, description, 0.3)
        self.line(x, y + 80, x + width, y + 80)

    def wire(self, x1, y1, x2, y2, lab):
        self.wires.append('N %g %g %g %g {lab=%s}' % (x1, y1, x2, y2, lab))

    def label(self, x, y, lab, direction):
        rot, flip = LABEL_ORIENT[direction]
        self.label_count += 1
        self.comps.append('C {devices/lab_pin.sym} %g %g %d %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, rot, flip, self.label_count, lab))

    def port(self, kind, x, y, lab, index):
        sym = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[kind]
        self.comps.append('C {devices/%s.sym} %g %g 0 0 {name=p%d lab=%s}' % (sym, x, y, index, lab))

    def device(self, sym, x, y, attrs, nets, note=None):
        self.comps.append('C {%s} %g %g 0 0 {%s}' % (sym, x, y, attrs))
        for pin, net in nets.items():
            px, py, direction = PINS[sym][pin]
            px += x
            py += y
            # body stubs clear the symbol's own size texts
            length = 60 if pin == 'B' else STUB
            dx, dy = {'up': (0, -length), 'down': (0, length), 'left': (-length, 0), 'right': (length, 0)}[direction]
            self.wire(px, py, px + dx, py + dy, net)
            self.label(px + dx, py + dy, net, direction)
        if note:
            self.text(x - 60, y + 80, note, 0.25)

    def write(self, path):
        with open(path, 'w') as handle:
            handle.write(HEADER)
            for group in (self.lines, self.texts, self.wires, self.comps):
                for item in group:
                    handle.write(item + '\n')


def nfet(name, w, nf, l=0.15):
    return ('name=%s\nL=%s\nW=%s\nnf=%d\nmult=1\n' % (name, l, w, nf) + NFET_JUNCTION
            + 'model=nfet_01v8\nspiceprefix=X\n')


def pfet(name, w, nf, l=0.15):
    return ('name=%s\nL=%s\nW=%s\nnf=%d\nmult=1\n' % (name, l, w, nf) + NFET_JUNCTION
            + 'model=pfet_01v8\nspiceprefix=X\n')


def mim(name, w, l, mf):
    return 'name=%s model=cap_mim_m3_1 W=%d L=%d MF=%d spiceprefix=X' % (name, w, l, mf)


def core(path):
    s = Sheet()
    s.banner(-40, -1280, 'cicada_core.sch', 'LNA core with steering cascode and decoupling', 1960)
    s.text(-30, -1190, 'Written by draw_leaves.py, which is edited instead of this file.', 0.25)

    s.title(-40, -1140, 'Ports', 300)
    ports = [('in', 'rfin'), ('inout', 'gate'), ('in', 'ibias'), ('inout', 'src'), ('out', 'out'),
             ('in', 'cg_hi'), ('in', 'cg_lo'), ('inout', 'vdd'), ('inout', 'vss')]
    for index, (kind, lab) in enumerate(ports):
        x = 100
        s.port(kind, x, -1060 + 40 * index, lab, index + 1)

    col = 300
    s.title(col + 100, -1140, 'Input device and mirror', 560)
    s.device('sky130_fd_pr/nfet_01v8.sym', col + 200, -960, nfet('M1', 280, 140),
             {'D': 'casc', 'G': 'gate', 'S': 'src', 'B': 'vss'}, 'noise and power match at 3.5 mA')
    s.device('sky130_fd_pr/nfet_01v8.sym', col + 520, -960, nfet('MB', 8, 4),
             {'D': 'ibias', 'G': 'ibias', 'S': 'vss', 'B': 'vss'}, 'mirror reference, 1:35 to M1')
    s.text(col + 100, -800, 'Keep MB at W=8 nf=4. Nearby sizes such as W=6 nf=3 select an nfet_01v8 bin\nwhose u0 is negative, and ngspice stops.', 0.25)

    s.title(col + 700, -1140, 'DC block', 280)
    s.device('sky130_fd_pr/cap_mim_m3_1.sym', col + 800, -960, mim('CDC', 25, 25, 2),
             {'c0': 'gate', 'c1': 'rfin'}, 'bottom plate on the pad side')

    s.title(-40, -660, 'Steering cascode', 1960)
    row = -500
    x = 60
    s.device('sky130_fd_pr/nfet_01v8.sym', x, row, nfet('MM', 72, 36),
             {'D': 'out', 'G': 'vdd', 'S': 'casc', 'B': 'vss'}, 'main part, 1/4 of the split')
    for index in range(3):
        x += 260
        s.device('sky130_fd_pr/nfet_01v8.sym', x, row, nfet('MH%d' % (index + 1), 72, 36),
                 {'D': 'out', 'G': 'cg_hi', 'S': 'casc', 'B': 'vss'}, 'high half, 1 of 3 units')
    for index in range(3):
        x += 260
        s.device('sky130_fd_pr/nfet_01v8.sym', x, row, nfet('MD%d' % (index + 1), 72, 36),
                 {'D': 'vdd', 'G': 'cg_lo', 'S': 'casc', 'B': 'vss'}, 'dump half to vdd, 1 of 3 units')

    s.title(-40, -340, 'Bypass', 1160)
    row = -180
    x = 60
    for name, top, note in (('CBM', 'vdd', 'main cascode gate'), ('CBH', 'cg_hi', 'high cascode gate'),
                            ('CBL', 'cg_lo', 'dump cascode gate'), ('CBB', 'ibias', 'mirror bias node')):
        s.device('sky130_fd_pr/cap_mim_m3_1.sym', x, row, mim(name, 25, 25, 2),
                 {'c0': top, 'c1': 'vss'}, note)
        x += 260

    s.title(-40, -20, 'VDD decoupling', 1160)
    row = 140
    x = 60
    s.device('sky130_fd_pr/cap_mim_m3_1.sym', x, row, mim('CVD', 25, 25, 16),
             {'c0': 'vdd', 'c1': 'vss'}, 'MIM part, about 20 pF')
    x += 260
    s.device('sky130_fd_pr/res_generic_po.sym', x, row,
             'name=RD\nW=24\nL=1.1\nmodel=res_generic_po\nspiceprefix=X\nmult=1',
             {'P': 'vdd', 'M': 'bank'}, 'bank damping, about 2.2 ohm')
    for index in range(3):
        x += 260
        s.device('sky130_fd_pr/nfet_01v8.sym', x, row, nfet('MC%d' % (index + 1), 800, 160, 8),
                 {'D': 'vss', 'G': 'bank', 'S': 'vss', 'B': 'vss'}, 'gate-cap bank, about 50 pF each')
    s.text(-40, 300, 'The bank is split in three because one instance above W=1000 has no model bin.', 0.3)

    s.title(1220, -340, 'Estimated wire loads', 700)
    s.text(1220, -290, 'Delete these ideal loads once the core layout is drawn, because\nextraction then supplies the real wiring capacitance.', 0.25)
    row = -180
    x = 1280
    for name, net, value, note in (('CW1', 'rfin', '30f', 'estimated wire load, pad route'),
                                   ('CW2', 'gate', '15f', 'estimated wire load'),
                                   ('CW3', 'casc', '30f', 'estimated wire load')):
        s.device('devices/capa.sym', x, row, 'name=%s\nm=1\nvalue=%s' % (name, value),
                 {'p': net, 'm': 'vss'}, note)
        x += 260
    row = 140
    x = 1280
    for name, net, value in (('CW4', 'src', '20f'), ('CW5', 'out', '40f')):
        s.device('devices/capa.sym', x, row, 'name=%s\nm=1\nvalue=%s' % (name, value),
                 {'p': net, 'm': 'vss'}, 'estimated wire load')
        x += 260
    s.write(path)


def driver(path):
    s = Sheet()
    s.banner(-40, -720, 'mode_driver.sch', 'Cascode-gate drivers for the gain step', 1180)
    s.text(-30, -630, 'Written by draw_leaves.py, which is edited instead of this file.', 0.25)

    s.title(-40, -580, 'Ports', 260)
    ports = [('in', 'hg'), ('out', 'cg_hi'), ('out', 'cg_lo'), ('inout', 'vdd'), ('inout', 'vss')]
    for index, (kind, lab) in enumerate(ports):
        s.port(kind, 100, -500 + 40 * index, lab, index + 1)

    s.title(300, -580, 'Inverters', 840)
    for x, suffix, a, y, wn, nfn, wp, nfp, pnote, nnote in (
            (420, '0', 'hg', 'hg_n', 0.65, 1, 1.3, 1, '2:1 to the nfet', 'small input stage, one cell-sized load on hg'),
            (720, '_HI', 'hg_n', 'cg_hi', 2, 2, 4, 2, '2:1 to the nfet', 'drives the 2.5 pF cg_hi bypass'),
            (1020, '_LO', 'hg', 'cg_lo', 2, 2, 4, 2, '2:1 to the nfet', 'drives the 2.5 pF cg_lo bypass')):
        s.text(x - 80, -520, 'INV%s' % suffix, 0.3)
        s.text(x - 80, -490, pnote, 0.25)
        s.device('sky130_fd_pr/pfet_01v8.sym', x, -380, pfet('MP%s' % suffix, wp, nfp),
                 {'S': 'vdd', 'B': 'vdd'})
        s.device('sky130_fd_pr/nfet_01v8.sym', x, -180, nfet('MN%s' % suffix, wn, nfn),
                 {'S': 'vss', 'B': 'vss'})
        s.text(x - 80, -90, nnote, 0.25)

        # gate tie and input
        s.wire(x - 20, -380, x - 40, -380, a)
        s.wire(x - 40, -380, x - 40, -280, a)
        s.wire(x - 40, -280, x - 40, -180, a)
        s.wire(x - 40, -180, x - 20, -180, a)
        s.wire(x - 80, -280, x - 40, -280, a)
        s.label(x - 80, -280, a, 'left')

        # drain tie and output
        s.wire(x + 20, -350, x + 20, -280, y)
        s.wire(x + 20, -280, x + 20, -210, y)
        s.wire(x + 20, -280, x + 80, -280, y)
        s.label(x + 80, -280, y, 'right')
    s.write(path)


if __name__ == '__main__':
    out = sys.argv[1]
    core(out + '/cicada_core.sch')
    driver(out + '/mode_driver.sch')
