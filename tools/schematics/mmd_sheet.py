import os

HEAD = 'v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'

class Sch:
    def __init__(self, name):
        self.name = name; self.lines = []; self.nets = set(); self.ports = []
        self.n = 0; self.col = 0; self.row = 0; self.lab = 0; self.cnt = {}
    def uid(self, p):
        self.cnt[p] = self.cnt.get(p, 0) + 1
        return f'{p}{self.cnt[p]}'
    def text(self, s, x, y, size=0.4):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')
    def section(self, s):
        self.row += 1; self.col = 0
        self.text(s, -100, self.row * 200 - 90)
    def place(self):
        x, y = self.col * 260, self.row * 200
        self.col += 1
        if self.col > 7: self.col = 0; self.row += 1
        return x, y
    def pin(self, x, y, net):
        self.lab += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.lab} lab={net}}}')
        self.nets.add(net)
    def port(self, kind, net):
        k = len(self.ports)
        self.ports.append((kind, net))
        self.lines.append(f'C {{{kind}.sym}} -300 {-400 + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}')
    def fet(self, typ, d, g, s, nfin, why, l='21n', name=None):
        x, y = self.place()
        name = name or self.uid('NP' if typ == 'p' else 'NN')
        sym = 'sym/pfet.sym' if typ == 'p' else 'sym/nfet.sym'
        model = 'pmos_lvt' if typ == 'p' else 'nmos_lvt'
        b = 'vdd' if typ == 'p' else 'vss'
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}')
        self.pin(x + 20, y - 30, d); self.pin(x - 20, y, g); self.pin(x + 20, y + 30, s); self.pin(x + 20, y, b)
        self.text(why, x - 40, y + 45, 0.2)
    def inst(self, sym, name, conns):
        x, y = self.place()
        self.lines.append(f'C {{{sym}.sym}} {x} {y} 0 0 {{name={name}}}')
        for k, net in enumerate(conns):
            self.pin(x - 80 if k % 2 == 0 else x + 80, y - 40 + 20 * (k // 2), net)
    def cap(self, name, a, b, value):
        x, y = self.place()
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value="\\{{{value}\\}}" footprint=1206 device="ceramic capacitor"}}')
        self.pin(x, y - 30, a); self.pin(x, y + 30, b)
    # GATES
    def inv(self, a, y, wp=1, wn=1, why=None):
        self.fet('p', y, a, 'vdd', wp, why or f'nfin {wp}: pull-up')
        self.fet('n', y, a, 'vss', wn, why or f'nfin {wn}: pull-down')
    def nand2(self, a, b, y, w=2, why='nfin {w}: two in series'):
        m = self.uid('s_' + y + '_')
        self.fet('p', y, a, 'vdd', 1, 'nfin 1: parallel pull-up')
        self.fet('p', y, b, 'vdd', 1, 'nfin 1: parallel pull-up')
        self.fet('n', y, a, m, w, why.format(w=w))
        self.fet('n', m, b, 'vss', w, why.format(w=w))
    def nor2(self, a, b, y, w=2, why='nfin {w}: two in series'):
        m = self.uid('s_' + y + '_')
        self.fet('p', m, a, 'vdd', w, why.format(w=w))
        self.fet('p', y, b, m, w, why.format(w=w))
        self.fet('n', y, a, 'vss', 1, 'nfin 1: parallel pull-down')
        self.fet('n', y, b, 'vss', 1, 'nfin 1: parallel pull-down')
    def nor3(self, a, b, c, y, w=3):
        m1 = self.uid('s_' + y + '_'); m2 = self.uid('s_' + y + '_')
        self.fet('p', m1, a, 'vdd', w, f'nfin {w}: three in series')
        self.fet('p', m2, b, m1, w, f'nfin {w}: three in series')
        self.fet('p', y, c, m2, w, f'nfin {w}: three in series')
        for g in (a, b, c):
            self.fet('n', y, g, 'vss', 1, 'nfin 1: parallel pull-down')
    def write(self, folder, internal_caps=True):
        if internal_caps:
            self.section('WIRE LOAD')
            portnets = {n for _, n in self.ports} | {'vdd', 'vss'}
            for k, net in enumerate(sorted(self.nets - portnets)):
                self.cap(f'CW{k + 1}', net, 'vss', '0.15f*wireload')
        with open(os.path.join(folder, self.name + '.sch'), 'w') as f:
            f.write(HEAD + '\n'.join(self.lines) + '\n')

def symbol(folder, name, ports, note):
    # even index on the left, odd on the right
    n = (len(ports) + 1) // 2
    h = 20 * n + 20
    out = [HEAD.replace('K {}', 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n}')]
    body = [f'L 4 -60 -50 60 -50 {{}}', f'L 4 60 -50 60 {h - 50} {{}}', f'L 4 60 {h - 50} -60 {h - 50} {{}}', f'L 4 -60 {h - 50} -60 -50 {{}}']
    for k, (net, d) in enumerate(ports):
        x = -80 if k % 2 == 0 else 80
        y = -40 + 20 * (k // 2)
        body.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={d}}}')
        body.append(f'L 4 {x} {y} {-60 if x < 0 else 60} {y} {{}}')
        tx = -55 if x < 0 else 55
        body.append(f'T {{{net}}} {tx} {y - 5} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}')
    body.append(f'T {{@symname}} -50 {h - 45} 0 0 0.2 0.2 {{}}')
    body.append(f'T {{@name}} -50 -70 0 0 0.2 0.2 {{}}')
    body.append(f'T {{{note}}} -60 -100 0 0 0.15 0.15 {{hide=instance}}')
    with open(os.path.join(folder, name + '.sym'), 'w') as f:
        f.write(out[0] + '\n'.join(body) + '\n')
