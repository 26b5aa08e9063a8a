HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.x = 0
        self.y = 0

    def text(self, s, x, y, size=0.25):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def pins(self, ports, x=-400, y=-400):
        for k, (kind, lab) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 30 * k} 0 0 {{name=p{k + 1} lab={lab}}}")

    def lab(self, x, y, net, left=False):
        self.labels += 1
        flip = "0 1" if left else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.labels} lab={net}}}")

    def fet(self, x, y, name, model, nfin, d, g, s, b, l="21n", why=""):
        sym = "sym/pfet.sym" if model.startswith("p") else "sym/nfet.sym"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}")
        self.lab(x + 20, y - 30, d)
        self.lab(x - 20, y, g, left=True)
        self.lab(x + 20, y + 30, s)
        self.lab(x + 20, y, b)
        if why:
            self.text(why, x + 70, y - 10, 0.2)

    def two(self, sym, x, y, name, value, p, m, why=""):
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} value="\\{{{value}\\}}" m=1}}')
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        if why:
            self.text(why, x + 30, y - 10, 0.2)

    def res(self, *a, **k):
        self.two("res.sym", *a, **k)

    def cap(self, *a, **k):
        self.two("capa.sym", *a, **k)

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEAD + "\n".join(self.lines) + "\n")
