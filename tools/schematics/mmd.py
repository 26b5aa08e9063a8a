from . import drawn_by, output_folder
from .mmd_sheet import Sch, symbol


def ports(s, spec):
    for kind, net in spec: s.port(kind, net)


def symdirs(spec):
    return [(n, {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[k]) for k, n in spec]


def draw(folder):
    # TSPC FLIP-FLOP
    spec = [('ipin', 'clk'), ('ipin', 'd'), ('opin', 'q'), ('iopin', 'vdd'), ('iopin', 'vss')]
    s = Sch('tspc_dff'); ports(s, spec)
    s.text(drawn_by(__file__), -300, -440, 0.25)
    s.section('P-LATCH, TRANSPARENT WHILE CLK LOW')
    s.fet('p', 'a1', 'd', 'vdd', 2, 'nfin 2: series pair sets setup time')
    s.fet('p', 'x', 'clk', 'a1', 2, 'nfin 2: series pair sets setup time')
    s.fet('n', 'x', 'd', 'vss', 1, 'nfin 1: single pull-down')
    s.section('PRECHARGED STAGE')
    s.fet('p', 'y', 'clk', 'vdd', 1, 'nfin 1: precharge has half a cycle')
    s.fet('n', 'y', 'x', 'a2', 3, 'nfin 3: fast discharge limits the output glitch')
    s.fet('n', 'a2', 'clk', 'vss', 3, 'nfin 3: fast discharge limits the output glitch')
    s.section('OUTPUT N-LATCH')
    s.fet('p', 'qb', 'y', 'vdd', 2, 'nfin 2: drives the output inverter')
    s.fet('n', 'qb', 'clk', 'a3', 1, 'nfin 1: weak, so y falls before qb moves')
    s.fet('n', 'a3', 'y', 'vss', 1, 'nfin 1: weak, so y falls before qb moves')
    s.section('OUTPUT')
    s.inv('qb', 'q', 3, 2, None)
    s.write(folder); symbol(folder, 'tspc_dff', symdirs(spec), drawn_by(__file__))

    # STATIC FLIP-FLOP FOR THE SLOW REGISTERS
    spec = [('ipin', 'clk'), ('ipin', 'd'), ('opin', 'q'), ('iopin', 'vdd'), ('iopin', 'vss')]
    s = Sch('mmd_dff'); ports(s, spec)
    s.text(drawn_by(__file__), -300, -440, 0.25)
    s.section('LOCAL CLOCKS')
    s.inv('clk', 'ckb', 1, 1, 'nfin 1: local clock, light load')
    s.inv('ckb', 'cki', 1, 1, 'nfin 1: local clock, light load')
    s.section('MASTER, TRANSPARENT WHILE CLK LOW')
    s.fet('n', 'd', 'ckb', 'ma', 1, 'nfin 1: pass gate')
    s.fet('p', 'd', 'cki', 'ma', 1, 'nfin 1: pass gate')
    s.inv('ma', 'mb', 1, 1, 'nfin 1: latch node')
    s.fet('p', 'mk1', 'mb', 'vdd', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.fet('p', 'ma', 'ckb', 'mk1', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.fet('n', 'ma', 'cki', 'mk2', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.fet('n', 'mk2', 'mb', 'vss', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.section('SLAVE, TRANSPARENT WHILE CLK HIGH')
    s.fet('n', 'mb', 'cki', 'sa', 1, 'nfin 1: pass gate')
    s.fet('p', 'mb', 'ckb', 'sa', 1, 'nfin 1: pass gate')
    s.inv('sa', 'q', 2, 1, 'nfin 2/1: drives cell inputs')
    s.fet('p', 'sk1', 'q', 'vdd', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.fet('p', 'sa', 'cki', 'sk1', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.fet('n', 'sa', 'ckb', 'sk2', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.fet('n', 'sk2', 'q', 'vss', 1, 'nfin 1: keeper, overridden by the pass gate')
    s.write(folder); symbol(folder, 'mmd_dff', symdirs(spec), drawn_by(__file__))

    # 2/3 CELL
    spec = [('ipin', 'clk'), ('ipin', 'modin'), ('ipin', 'p'), ('opin', 'q1'), ('opin', 'mod'), ('iopin', 'vdd'), ('iopin', 'vss')]
    s = Sch('mmd_cell'); ports(s, spec)
    s.text(drawn_by(__file__), -300, -560, 0.25)
    s.text('Q1+ = NOR(Q1, Q2), Q2+ = Q1 MODIN P, MOD+ = Q1 MODIN', -300, -520, 0.3)
    s.section('NEXT STATE')
    s.nor2('q1', 'q2', 'dq1', 3, 'nfin {w}: series pull-up in the 5 GHz loop')
    s.nand2('q1', 'modin', 'x', 2)
    s.inv('x', 'dm', 2, 1)
    s.inv('p', 'pb', 1, 1)
    s.nor2('x', 'pb', 'dq2', 2)
    s.section('STATE')
    s.inst('tspc_dff', 'X1', ['clk', 'dq1', 'q1', 'vdd', 'vss'])
    s.inst('tspc_dff', 'X2', ['clk', 'dq2', 'q2', 'vdd', 'vss'])
    s.inst('tspc_dff', 'X3', ['clk', 'dm', 'mod', 'vdd', 'vss'])
    s.write(folder); symbol(folder, 'mmd_cell', symdirs(spec), drawn_by(__file__))

    # 2/3 CELL WITH BYPASS
    spec = [('ipin', 'clk'), ('ipin', 'modin'), ('ipin', 'p'), ('ipin', 'byp'), ('opin', 'q1'), ('opin', 'mod'), ('iopin', 'vdd'), ('iopin', 'vss')]
    s = Sch('mmd_cellx'); ports(s, spec)
    s.text(drawn_by(__file__), -300, -600, 0.25)
    s.text('While byp is high the cell is held at Q1 = 0, Q2 = P, MOD = 0 on its own clock.', -300, -560, 0.3)
    s.text('That is the state a running cell has at the modout edge, so re-entry is exact.', -300, -530, 0.3)
    s.section('NEXT STATE')
    s.nor3('q1', 'q2', 'byp', 'dq1', 3)
    s.nand2('q1', 'modin', 'x', 2)
    s.inv('x', 'xi', 1, 1)
    s.nor2('byp', 'xi', 'y', 2)
    s.inv('p', 'pb', 1, 1)
    s.nor2('pb', 'y', 'dq2', 2)
    s.nor2('x', 'byp', 'dm', 2)
    s.section('STATE')
    s.inst('tspc_dff', 'X1', ['clk', 'dq1', 'q1', 'vdd', 'vss'])
    s.inst('tspc_dff', 'X2', ['clk', 'dq2', 'q2', 'vdd', 'vss'])
    s.inst('tspc_dff', 'X3', ['clk', 'dm', 'mod', 'vdd', 'vss'])
    s.write(folder); symbol(folder, 'mmd_cellx', symdirs(spec), drawn_by(__file__))

    # TOP LEVEL
    spec = [('ipin', 'clk_in'), ('ipin', 'p0'), ('ipin', 'p1'), ('ipin', 'p2'), ('ipin', 'p3'), ('ipin', 'p4'),
            ('opin', 'div_clk'), ('opin', 'modout'), ('iopin', 'vdd'), ('iopin', 'vss')]
    s = Sch('mmd'); ports(s, spec)
    s.text('MULTI-MODULUS DIVIDER 4 TO 31', -300, -560, 0.4)
    s.text(drawn_by(__file__), -300, -600, 0.25)
    s.text('The word loaded on a modout edge sets the division from the next modout edge on.', -300, -520, 0.3)
    s.section('2/3 CELLS')
    s.inst('mmd_cell', 'X0', ['clk_in', 'm1', 'w0', 'c1', 'm0', 'vdd', 'vss'])
    s.inst('mmd_cell', 'X1', ['c1', 'mi1', 'w1', 'c2', 'm1', 'vdd', 'vss'])
    s.inst('mmd_cellx', 'X2', ['c2', 'mi2', 'w2', 'byp2', 'q2out', 'm2', 'vdd', 'vss'])
    s.inst('mmd_cellx', 'X3', ['c3', 'vdd', 'w3', 'byp3', 'q3out', 'm3', 'vdd', 'vss'])
    s.section('MODULUS EXTENSION')
    s.nor2('m2', 'byp2', 'mi1n', 2); s.inv('mi1n', 'mi1', 2, 1)
    s.nor2('m3', 'byp3', 'mi2n', 2); s.inv('mi2n', 'mi2', 2, 1)
    s.section('CELL 3 CLOCK')
    s.text('A bypassed cell 3 takes cell 2 input clock so that its preset still loads.', -100, s.row * 200 - 60, 0.25)
    s.text('Both clocks are low at every modout edge, so the switch cannot glitch.', -100, s.row * 200 - 40, 0.25)
    s.inv('byp2', 'run2', 1, 1)
    s.nand2('byp2', 'c2', 'ka', 2)
    s.nand2('run2', 'q2out', 'kb', 2)
    s.nand2('ka', 'kb', 'c3', 2)
    s.section('OUTPUT BUFFERS')
    s.inv('m0', 'm0b', 2, 1)
    s.inv('m0b', 'modout', 4, 3, 'nfin 4/3: clocks seven register bits')
    s.inst('tspc_dff', 'X4', ['clk_in', 'm0', 'dc', 'vdd', 'vss'])
    s.text('div_clk is m0 retimed by one clk_in period, which also leaves the word source a hold margin.', -100, s.row * 200 + 130, 0.25)
    s.inv('dc', 'dcb', 2, 2)
    s.inv('dcb', 'div_clk', 6, 4, 'nfin 6/4: rail-to-rail edge into the PFD')
    s.section('MODULUS WORD')
    for k in range(5):
        s.inst('mmd_dff', f'X{5 + k}', ['modout', f'p{k}', f'w{k}', 'vdd', 'vss'])
    s.section('EXTENSION, ONE WORD LATER')
    s.nor2('w3', 'w4', 'e2', 2)
    s.inv('w4', 'e3', 1, 1)
    s.inst('mmd_dff', 'X10', ['modout', 'e2', 'byp2', 'vdd', 'vss'])
    s.inst('mmd_dff', 'X11', ['modout', 'e3', 'byp3', 'vdd', 'vss'])
    s.write(folder)


if __name__ == '__main__':
    draw(output_folder())
