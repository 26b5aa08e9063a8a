class Sch:
    def __init__(self, title):
        self.lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.title = title
        self.n_lab = 0
        self.n_pin = 0
        self.col = 0
        self.row = 0
        self.x0 = 0
        self.y0 = 0
        self.nets = set()
        self.ports = []
        self.section_y = 0
        self.lines.append('T {%s} 0 -400 0 0 0.4 0.4 {}' % title)

    def text(self, text, x, y, size=0.25):
        self.lines.append('T {%s} %d %d 0 0 %g %g {}' % (text, x, y, size, size))

    def lab(self, x, y, net, flip=0):
        self.n_lab += 1
        self.nets.add(net)
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, self.n_lab, net))

    def port(self, kind, net):
        self.n_pin += 1
        y = -300 + 30 * len(self.ports)
        self.ports.append(net)
        self.lines.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, y, self.n_pin, net))

    def section(self, text):
        self.row += 1
        self.col = 0
        self.lines.append('T {%s} 0 %d 0 0 0.3 0.3 {}' % (text, self.row * 200 - 80))

    def _place(self):
        x = self.col * 260
        y = self.row * 200
        self.col += 1
        if self.col >= 8:
            self.col = 0
            self.row += 1
        return x, y

    def fet(self, name, kind, d, g, s, b, nfin, l='21n', note=None):
        x, y = self._place()
        sym = 'sym/nfet.sym' if kind == 'n' else 'sym/pfet.sym'
        model = 'nmos_lvt' if kind == 'n' else 'pmos_lvt'
        self.lines.append('C {%s} %d %d 0 0 {name=%s model=%s l=%s nfin=%d}' % (sym, x, y, name, model, l, nfin))
        self.lab(x + 20, y - 30, d)
        self.lab(x - 20, y, g, 1)
        self.lab(x + 20, y + 30, s)
        self.lab(x + 20, y, b)
        if note:
            self.lines.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (note, x + 25, y + 40))

    def two(self, sym, name, value, p, m, note=None):
        x, y = self._place()
        self.lines.append('C {%s} %d %d 0 0 {name=%s value="\\{%s\\}" m=1}' % (sym, x, y, name, value))
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        if note:
            self.lines.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (note, x + 25, y + 40))

    def res(self, name, value, p, m, note=None):
        self.two('res.sym', name, value, p, m, note)

    def cap(self, name, value, p, m, note=None):
        self.two('capa.sym', name, value, p, m, note)

    # GATES FROM DEVICES
    def inv(self, tag, a, y, nfin=2, note=None):
        self.fet('NP' + tag, 'p', y, a, 'vdd', 'vdd', nfin, note=note)
        self.fet('N' + tag, 'n', y, a, 'vss', 'vss', nfin)

    def nand(self, tag, a, b, y, nfin=2, note=None):
        mid = 'x_' + tag.lower()
        self.fet('NPA' + tag, 'p', y, a, 'vdd', 'vdd', nfin, note=note)
        self.fet('NPB' + tag, 'p', y, b, 'vdd', 'vdd', nfin)
        self.fet('NA' + tag, 'n', y, a, mid, 'vss', nfin)
        self.fet('NB' + tag, 'n', mid, b, 'vss', 'vss', nfin)

    def nor(self, tag, a, b, y, nfin=2, note=None):
        mid = 'x_' + tag.lower()
        self.fet('NPA' + tag, 'p', mid, a, 'vdd', 'vdd', nfin, note=note)
        self.fet('NPB' + tag, 'p', y, b, mid, 'vdd', nfin)
        self.fet('NA' + tag, 'n', y, a, 'vss', 'vss', nfin)
        self.fet('NB' + tag, 'n', y, b, 'vss', 'vss', nfin)

    def wireloads(self):
        internal = sorted(n for n in self.nets if n not in self.ports and n not in ('vdd', 'vss'))
        self.section('WIRE LOADS')
        for i, net in enumerate(internal):
            self.cap('CW%d' % (i + 1), '0.15f*wireload', net, 'vss')
        return internal

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')
