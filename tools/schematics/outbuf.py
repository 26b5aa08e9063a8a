from pathlib import Path

from . import drawn_by, output_folder
from .vco_sheet import Sheet

P = dict(n1=4, p1=4, n2=10, p2=4, nk=2, pk=2, nmmd=4, pmmd=4, nout=12, pout=16)


def draw(folder):
    s = Sheet()
    s.text(drawn_by(__file__), 0, -140, 0.25)
    for p in ['ph', 'phb', 'en']:
        s.pin('ipin', p)
    for p in ['clk_out', 'clk_mmd']:
        s.pin('opin', p)
    for p in ['vreg', 'vdd', 'vss']:
        s.pin('iopin', p)
    N = lambda *a: s.fet(a[0], 'nmos_lvt', *a[1:])
    Pm = lambda *a: s.fet(a[0], 'pmos_lvt', *a[1:])
    def inv(name, i, o, n, p, sup, note_n, note_p):
        N(f'N{name}', '21n', n, o, i, 'vss', 'vss', note_n)
        Pm(f'NP{name}', '21n', p, o, i, sup, sup, note_p)

    s.section('INPUT STAGE ON VREG')
    inv('IA', 'ph', 'a', P['n1'], P['p1'], 'vreg', f"nfin {P['n1']}: ring dummies match it", f"nfin {P['p1']}")
    inv('IB', 'phb', 'ab', P['n1'], P['p1'], 'vreg', f"nfin {P['n1']}: as IA", f"nfin {P['p1']}")

    s.section('LEVEL RESTORE TO VDD')
    inv('LA', 'ab', 'c', P['n2'], P['p2'], 'vdd', f"nfin {P['n2']}: 0.5 V gate drive against the PMOS at 0.7 V", f"nfin {P['p2']}: Vsg 0.2 V when off")
    inv('LB', 'a', 'cb', P['n2'], P['p2'], 'vdd', f"nfin {P['n2']}: as LA", f"nfin {P['p2']}")
    inv('KA', 'cb', 'c', P['nk'], P['pk'], 'vdd', f"nfin {P['nk']}: keeper evens the two edges", f"nfin {P['pk']}")
    inv('KB', 'c', 'cb', P['nk'], P['pk'], 'vdd', f"nfin {P['nk']}: keeper", f"nfin {P['pk']}")

    s.section('DIVIDER CLOCK')
    inv('M1', 'cb', 'clk_mmd', P['nmmd'], P['pmmd'], 'vdd', f"nfin {P['nmmd']}: 3 fF TSPC input", f"nfin {P['pmmd']}")
    inv('G1', 'cb', 'ck', 2, 2, 'vdd', 'nfin 2: gate clock', 'nfin 2')
    inv('G2', 'c', 'ckb', 2, 2, 'vdd', 'nfin 2: balances the load on c and cb', 'nfin 2')

    s.section('ENABLE LATCH, OPEN WHILE CK IS LOW')
    # clocked inverter en -> lb, on while ckb is high
    Pm('NPL1', '21n', 2, 'l1p', 'en', 'vdd', 'vdd', 'nfin 2: minimum, not timing critical')
    Pm('NPL2', '21n', 2, 'lb', 'ck', 'l1p', 'vdd', 'nfin 2')
    N('NL2', '21n', 2, 'lb', 'ckb', 'l1n', 'vss', 'nfin 2')
    N('NL1', '21n', 2, 'l1n', 'en', 'vss', 'vss', 'nfin 2')
    inv('L3', 'lb', 'en_l', 2, 2, 'vdd', 'nfin 2: latch output', 'nfin 2')
    # feedback clocked inverter en_l -> lb, on while ck is high
    Pm('NPL4', '21n', 1, 'l4p', 'en_l', 'vdd', 'vdd', 'nfin 1: weak feedback')
    Pm('NPL5', '21n', 1, 'lb', 'ckb', 'l4p', 'vdd', 'nfin 1')
    N('NL5', '21n', 1, 'lb', 'ck', 'l4n', 'vss', 'nfin 1')
    N('NL4', '21n', 1, 'l4n', 'en_l', 'vss', 'vss', 'nfin 1')

    s.section('GATE AND DRIVER')
    Pm('NPA1', '21n', 3, 'gn', 'ck', 'vdd', 'vdd', 'nfin 3: NAND pull-up, weaker than the stack')
    Pm('NPA2', '21n', 3, 'gn', 'en_l', 'vdd', 'vdd', 'nfin 3')
    N('NA1', '21n', 10, 'gn', 'ck', 'as', 'vss', 'nfin 10: series pull-down, clock on top')
    N('NA2', '21n', 10, 'as', 'en_l', 'vss', 'vss', 'nfin 10')
    inv('O1', 'gn', 'clk_out', P['nout'], P['pout'], 'vdd', f"nfin {P['nout']}: drives the 30 fF tile clock root", f"nfin {P['pout']}: evens the rise against the fall")
    s.write(Path(folder) / 'outbuf.sch')


if __name__ == '__main__':
    draw(output_folder())
