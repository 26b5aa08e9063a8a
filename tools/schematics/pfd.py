from . import drawn_by, output_folder
from .mmd_sheet import Sch

# RESET DELAY CHAIN
RESET_STAGES = 2
RESET_LENGTH = '21n'
RESET_FINS = 2


def nand3(s, a, b, c, y, w=2):
    m1 = s.uid('s_' + y + '_'); m2 = s.uid('s_' + y + '_')
    for g in (a, b, c):
        s.fet('p', y, g, 'vdd', 1, 'nfin 1: parallel pull-up')
    s.fet('n', y, a, m1, w, f'nfin {w}: three in series')
    s.fet('n', m1, b, m2, w, f'nfin {w}: three in series')
    s.fet('n', m2, c, 'vss', w, f'nfin {w}: three in series')


def side(s, clk, tag, out, outb):
    n1, n2, n3, n4, q, qb = (f'{tag}{k}' for k in ('n1', 'n2', 'n3', 'n4', 'q', 'qb'))
    s.section(f'{tag.upper()} FLIP-FLOP, D HIGH')
    s.nand2(n4, n2, n1, 2)
    nand3(s, n1, clk, 'clrb', n2)
    nand3(s, n2, clk, n4, n3)
    s.nand2(n3, 'clrb', n4, 2)
    s.nand2(n2, qb, q, 2)
    nand3(s, q, n3, 'clrb', qb)
    s.section(f'{tag.upper()} DRIVERS')
    s.text('The pass gate stands in for the first inverter of the true output, so both outputs are two stages from q.', -100, s.row * 200 - 60, 0.25)
    s.inv(q, f'{tag}a', 2, 2, 'nfin 2: first stage, true output')
    s.inv(f'{tag}a', out, 4, 3, 'nfin 4/3: drives the pump switch')
    s.fet('n', q, 'vdd', f'{tag}t', 2, 'nfin 2: pass gate matched to an inverter')
    s.fet('p', q, 'vss', f'{tag}t', 2, 'nfin 2: pass gate matched to an inverter')
    s.inv(f'{tag}t', outb, 4, 3, 'nfin 4/3: drives the pump switch')
    return q


def draw(folder):
    s = Sch('pfd')
    for kind, net in [('ipin', 'ref'), ('ipin', 'div'), ('opin', 'up'), ('opin', 'upb'), ('opin', 'dn'), ('opin', 'dnb'), ('iopin', 'vdd'), ('iopin', 'vss')]:
        s.port(kind, net)
    s.text('NAND-RESET TRI-STATE PHASE-FREQUENCY DETECTOR', -300, -560, 0.4)
    s.text(drawn_by(__file__), -300, -600, 0.25)
    qu = side(s, 'ref', 'u', 'up', 'upb')
    qd = side(s, 'div', 'd', 'dn', 'dnb')
    s.section('RESET DELAY')
    s.text(f'The chain sets the reset pulse. {RESET_STAGES} inverters at l={RESET_LENGTH} give 60 to 80 ps at ss.', -100, s.row * 200 - 60, 0.25)
    s.nand2(qu, qd, 'r0', 2)
    for k in range(RESET_STAGES):
        s.fet('p', f'r{k + 1}', f'r{k}', 'vdd', RESET_FINS, f'nfin {RESET_FINS}, l {RESET_LENGTH}: delay stage', l=RESET_LENGTH)
        s.fet('n', f'r{k + 1}', f'r{k}', 'vss', RESET_FINS, f'nfin {RESET_FINS}, l {RESET_LENGTH}: delay stage', l=RESET_LENGTH)
    s.inv(f'r{RESET_STAGES}', 'rz', 2, 2, 'nfin 2: sharpens the chain output')
    s.inv('rz', 'clrb', 4, 4, 'nfin 4: drives six clear inputs')
    s.write(folder)


if __name__ == '__main__':
    draw(output_folder())
