class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = 0
        self.x = 0
        self.y = 0
        self.col = 0
        self.nets = set()
        self.ports = []

    def _lab(self, x, y, net):
        self.n += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}')
        self.nets.add(net)

    def text(self, s, x, y, size=0.3):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def section(self, title):
        self.col = 0
        self.y += 260 if self.x or self.y else 0
        self.x = 0
        self.text(title, 0, self.y - 90, 0.4)

    def _slot(self):
        x, y = self.x, self.y
        self.col += 1
        if self.col >= 8:
            self.col = 0
            self.x = 0
            self.y += 200
        else:
            self.x += 260
        return x + 60, y

    def fet(self, name, model, l, nfin, d, g, s, b, note):
        x, y = self._slot()
        sym = 'sym/nfet.sym' if model.startswith('n') else 'sym/pfet.sym'
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}')
        self._lab(x + 20, y - 30, d)
        self._lab(x - 20, y, g)
        self._lab(x + 20, y + 30, s)
        self._lab(x + 20, y, b)
        if note:
            self.text(note, x + 60, y + 30, 0.2)

    def two(self, sym, name, value, p, m, note):
        x, y = self._slot()
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} value="\\{{{value}\\}}"}}')
        self._lab(x, y - 30, p)
        self._lab(x, y + 30, m)
        if note:
            self.text(note, x + 30, y + 30, 0.2)

    def res(self, name, value, p, m, note=''):
        self.two('res.sym', name, value, p, m, note)

    def cap(self, name, value, p, m, note=''):
        self.two('capa.sym', name, value, p, m, note)

    def pin(self, kind, net):
        self.ports.append((kind, net))

    def write(self, path, wire_gnd='vss', skip=()):
        # ports first, in order
        lines = self.lines[:6]
        for i, (kind, net) in enumerate(self.ports):
            lines.append(f'C {{{kind}.sym}} -300 {i * 30} 0 0 {{name=p{i + 1} lab={net}}}')
        body = self.lines[6:]
        portnets = {net for _, net in self.ports}
        internal = sorted(self.nets - portnets - set(skip))
        self.section('WIRE LOAD')
        for i, net in enumerate(internal):
            self.cap(f'CW{i + 1}', '0.15f*wireload', net, wire_gnd)
        body = self.lines[6:]
        open(path, 'w').write('\n'.join(lines + body) + '\n')
        return internal
