from pathlib import Path

from . import drawn_by, output_folder
from .vco_sheet import Sheet

P = dict(rt='18.6k', cref='0.243p', cf='1p', cg='0.2p', rfil='20k', cfil='0.1p', c0='12f', ctop=22.0, ratio=1.13,
         nring=44, pring=44, nkeep=16, pkeep=16, nsink=160, nd=16, ldum=4)


def draw(folder):
    s = Sheet()
    s.text(drawn_by(__file__), 0, -140, 0.25)
    for p in ['vtune', 'band0', 'band1', 'band2', 'ref_clk', 'vc_mid', 'ibias']:
        s.pin('ipin', p)
    for p in ['ph0', 'ph1', 'ph2', 'ph3', 'phb0', 'phb1', 'phb2', 'phb3']:
        s.pin('opin', p)
    for p in ['vreg', 'vdd', 'vss']:
        s.pin('iopin', p)
    N = lambda *a: s.fet(a[0], 'nmos_lvt', *a[1:])
    Pm = lambda *a: s.fet(a[0], 'pmos_lvt', *a[1:])

    s.section('BIAS')
    N('NB0', '42n', 4, 'ibias', 'ibias', 'vss', 'vss', 'nfin 4: 10 uA diode, 2.5 uA a fin')
    N('NB1', '42n', 4, 'pbias', 'ibias', 'vss', 'vss', 'nfin 4: 10 uA into the PMOS diode')
    Pm('NPB0', '42n', 4, 'pbias', 'pbias', 'vdd', 'vdd', 'nfin 4: 2.5 uA a fin')
    Pm('NPB1', '42n', 2, 'vb', 'pbias', 'vdd', 'vdd', 'nfin 2: 5 uA for vb')
    N('NB2', '42n', 1, 'vb', 'vb', 'vss', 'vss', 'nfin 1: dense, sets vb one Vgs above z')

    s.section('SWITCHED-CAPACITOR REFERENCE')
    s.text('The fixed current is C*V*fref with capacitors of the bank type, because the cell has no trim-code port', 2200, s.y, 0.25)
    s.text('and a switched capacitor follows cspread directly. The tuning current is (vtune - vc_mid)/RT, so only Kvco moves with rspread.', 2200, s.y + 25, 0.25)
    N('NK1', '21n', 2, 'clkb', 'ref_clk', 'vss', 'vss', 'nfin 2: drives two switch gates')
    Pm('NPK1', '21n', 2, 'clkb', 'ref_clk', 'vdd', 'vdd', 'nfin 2')
    N('NK2', '21n', 2, 'clk', 'clkb', 'vss', 'vss', 'nfin 2')
    Pm('NPK2', '21n', 2, 'clk', 'clkb', 'vdd', 'vdd', 'nfin 2')
    N('NS1', '21n', 8, 'xs', 'clk', 'k1', 'vss', 'nfin 8: settles Cref in 0.3 ns at 0.4 V Vgs')
    N('NS2', '21n', 2, 'k1', 'clkb', 'vss', 'vss', 'nfin 2: full Vgs')
    N('NS3', '21n', 8, 'xs', 'clkb', 'k2', 'vss', 'nfin 8: as NS1')
    N('NS4', '21n', 2, 'k2', 'clk', 'vss', 'vss', 'nfin 2: full Vgs')
    s.cap('CR1', f"{P['cref']}*cspread", 'k1', 'vss', 'bank type, 18 uA at 0.3 V and 250 MHz')
    s.cap('CR2', f"{P['cref']}*cspread", 'k2', 'vss', 'opposite phase, halves the ripple')
    s.cap('CF', f"{P['cf']}*cspread", 'xs', 'vss', 'holds xs between charge packets')
    Pm('NPR', '42n', 8, 'xs', 'g', 'vdd', 'vdd', 'nfin 8: 36 uA, 4.5 uA a fin')
    Pm('NPT', '42n', 8, 'tail', 'pbias', 'vdd', 'vdd', 'nfin 8: 20 uA tail')
    Pm('NPA', '42n', 4, 'da', 'xs', 'tail', 'vdd', 'nfin 4: PMOS pair, input at 0.3 V')
    Pm('NPBB', '42n', 4, 'g', 'vc_mid', 'tail', 'vdd', 'nfin 4: buffers vc_mid, gate only')
    N('NLA', '42n', 2, 'da', 'da', 'vss', 'vss', 'nfin 2: mirror load')
    N('NLB', '42n', 2, 'g', 'da', 'vss', 'vss', 'nfin 2: mirror load')
    s.cap('CG', f"{P['cg']}*cspread", 'g', 'vdd', 'dominant pole of the servo')
    s.res('RF1', f"{P['rfil']}*rspread", 'g', 'f1', '3 poles near 30 MHz')
    s.cap('CF1', f"{P['cfil']}*cspread", 'f1', 'vdd')
    s.res('RF2', f"{P['rfil']}*rspread", 'f1', 'f2')
    s.cap('CF2', f"{P['cfil']}*cspread", 'f2', 'vdd')
    s.res('RF3', f"{P['rfil']}*rspread", 'f2', 'f3')
    s.cap('CF3', f"{P['cfil']}*cspread", 'f3', 'vdd')
    Pm('NPF', '42n', 8, 'dn', 'f3', 'vdd', 'vdd', 'nfin 8: copies NPR, fixed part')

    s.section('V-TO-I')
    for tag, vin in (('T', 'vtune'), ('M', 'vc_mid')):
        t = tag.lower()
        Pm(f'NP{tag}1', '21n', 32, f'f{t}', vin, f'x{t}', 'vdd', 'nfin 32: 80 nA a fin keeps Vsg near 0.17 V')
        N(f'N{tag}3', '42n', 2, f'f{t}', 'ibias', 'vss', 'vss', 'nfin 2: 5 uA')
        N(f'N{tag}8', '21n', 4, f'y{t}', 'vb', f'f{t}', 'vss', 'nfin 4: folds, keeps NP1 saturated at low vtune')
        Pm(f'NP{tag}7', '42n', 1, f'y{t}', 'pbias', 'vdd', 'vdd', 'nfin 1: 2.5 uA')
        Pm(f'NP{tag}2', '21n', 16, f'x{t}', f'y{t}', 'vdd', 'vdd', 'nfin 16: 30 uA with 60 mV Vds')
        s.res(f'R{tag}', f"{P['rt']}*rspread", f'x{t}', f'z{t}', 'sets Kvco, 8 uA at 150 mV')
        N(f'N{tag}4', '21n', 16, f'w{t}', 'vb', f'z{t}', 'vss', 'nfin 16: holds z one Vgs below vb')
        Pm(f'NP{tag}6', '42n', 1, f'w{t}', 'pbias', 'vdd', 'vdd', 'nfin 1: 2.5 uA')
        N(f'N{tag}5', '42n', 8, f'z{t}', f'w{t}', 'vss', 'vss', 'nfin 8: up to 30 uA at 0.17 V Vds')
    N('NT7', '42n', 8, 'pt', 'wt', 'vss', 'vss', 'nfin 8: copies NT5')
    Pm('NPT8', '42n', 8, 'pt', 'pt', 'vdd', 'vdd', 'nfin 8: folds the tune current')
    Pm('NPT9', '42n', 8, 'dn', 'pt', 'vdd', 'vdd', 'nfin 8: adds the tune current')
    N('NM7', '42n', 8, 'dn', 'wm', 'vss', 'vss', 'nfin 8: removes the centre current')
    N('ND', '42n', P['nd'], 'dn', 'dn', 'vss', 'vss', f"nfin {P['nd']}: 36 uA at the band centre")
    for i in range(P['nsink'] // 16):
        N(f'NSK{i}', '42n', 16, 'vrs', 'dn', 'vss', 'vss', 'nfin 16: one tenth of the ring sink')

    s.section('RING')
    ph = ['ph0', 'ph1', 'ph2', 'ph3']
    pb = ['phb0', 'phb1', 'phb2', 'phb3']
    for k in range(4):
        ia = ph[k - 1] if k else pb[3]
        ib = pb[k - 1] if k else ph[3]
        for o, i, tag in ((ph[k], ia, f'A{k}'), (pb[k], ib, f'B{k}')):
            N(f'NR{tag}', '21n', P['nring'], o, i, 'vrs', 'vss', f"nfin {P['nring']}: minimum L, 0.35 to 0.4 V across the ring")
            Pm(f'NPR{tag}', '21n', P['pring'], o, i, 'vreg', 'vreg', f"nfin {P['pring']}: matches NMOS")
        for o, i, tag in ((ph[k], pb[k], f'A{k}'), (pb[k], ph[k], f'B{k}')):
            N(f'NK{tag}', '21n', P['nkeep'], o, i, 'vrs', 'vss', f"nfin {P['nkeep']}: keeper, about 3/8 of main")
            Pm(f'NPK{tag}', '21n', P['pkeep'], o, i, 'vreg', 'vreg', f"nfin {P['pkeep']}: keeper")
        for node in (ph[k], pb[k]):
            s.cap(f'C0{node.upper()}', f"{P['c0']}*cspread", node, 'vss', 'fixed load, top band')

    s.section('CAPACITOR BANK')
    r, ctop = P['ratio'], P['ctop']
    sw = {1: 8, 2: 8, 3: 6, 4: 6, 5: 4, 6: 4, 7: 4}
    for k in range(1, 8):
        c = ctop * (r ** (8 - k) - r ** (7 - k))
        for node in ph + pb:
            bp = f'bp{k}{node[2:]}'
            s.cap(f'CB{k}{node[2:].upper()}', f'{c:.2f}f*cspread', node, bp, f'step {k}')
            N(f'NS{k}{node[2:].upper()}', '21n', sw[k], bp, f't{k}', 'vss', 'vss', f'nfin {sw[k]}: R*C under 5 ps')

    s.section('BAND DECODER')
    # t_k high (capacitor k on) when band < k
    def nor(name, ins, out):
        for j, a in enumerate(ins):
            N(f'N{name}{j}', '21n', 2, out, a, 'vss', 'vss', 'nfin 2: static, 8 gates load')
        node = 'vdd'
        for j, a in enumerate(ins):
            nxt = out if j == len(ins) - 1 else f'{name.lower()}s{j}'
            Pm(f'NP{name}{j}', '21n', 4, nxt, a, node, 'vdd', 'nfin 4: series stack')
            node = nxt
    def nand(name, ins, out):
        for j, a in enumerate(ins):
            Pm(f'NP{name}{j}', '21n', 2, out, a, 'vdd', 'vdd', 'nfin 2: static')
        node = 'vss'
        for j, a in enumerate(ins):
            nxt = out if j == len(ins) - 1 else f'{name.lower()}s{j}'
            N(f'N{name}{j}', '21n', 4, nxt, a, node, 'vss', 'nfin 4: series stack')
            node = nxt
    nor('D1', ['band0', 'band1', 'band2'], 't1')
    nor('D2', ['band1', 'band2'], 't2')
    # t3 = not(b2 or b1 b0)
    N('ND30', '21n', 2, 't3', 'band2', 'vss', 'vss', 'nfin 2: static')
    N('ND31', '21n', 4, 'd3s', 'band1', 'vss', 'vss', 'nfin 4: series stack')
    N('ND32', '21n', 4, 't3', 'band0', 'd3s', 'vss', 'nfin 4: series stack')
    Pm('NPD30', '21n', 4, 'd3p', 'band2', 'vdd', 'vdd', 'nfin 4: series stack')
    Pm('NPD31', '21n', 4, 't3', 'band1', 'd3p', 'vdd', 'nfin 4: parallel pair')
    Pm('NPD32', '21n', 4, 't3', 'band0', 'd3p', 'vdd', 'nfin 4: parallel pair')
    N('ND40', '21n', 2, 't4', 'band2', 'vss', 'vss', 'nfin 2: static')
    Pm('NPD40', '21n', 2, 't4', 'band2', 'vdd', 'vdd', 'nfin 2: static')
    # t5 = not(b2 (b1 or b0))
    Pm('NPD50', '21n', 2, 't5', 'band2', 'vdd', 'vdd', 'nfin 2: static')
    Pm('NPD51', '21n', 4, 'd5p', 'band1', 'vdd', 'vdd', 'nfin 4: series stack')
    Pm('NPD52', '21n', 4, 't5', 'band0', 'd5p', 'vdd', 'nfin 4: series stack')
    N('ND50', '21n', 4, 'd5s', 'band2', 'vss', 'vss', 'nfin 4: series stack')
    N('ND51', '21n', 4, 't5', 'band1', 'd5s', 'vss', 'nfin 4: parallel pair')
    N('ND52', '21n', 4, 't5', 'band0', 'd5s', 'vss', 'nfin 4: parallel pair')
    nand('D6', ['band1', 'band2'], 't6')
    nand('D7', ['band0', 'band1', 'band2'], 't7')

    s.section('DUMMY LOADS')
    for node in ph[1:] + pb[1:]:
        N(f'NX{node.upper()}', '21n', P['ldum'], f'x{node}', node, 'vss', 'vss', 'nfin 4: same as the output buffer input')
        Pm(f'NPX{node.upper()}', '21n', P['ldum'], f'x{node}', node, 'vreg', 'vreg', 'nfin 4: same as the output buffer input')
    s.write(Path(folder) / 'vco.sch')


if __name__ == '__main__':
    draw(output_folder())
