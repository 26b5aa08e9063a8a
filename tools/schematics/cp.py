from pathlib import Path

from . import drawn_by, output_folder
from .cp_sheet import Sch


def draw(folder):
    s = Sch('CURRENT-STEERING CHARGE PUMP WITH SAMPLED DN SERVO')
    s.text(drawn_by(__file__), 0, -440)
    for p in ['up', 'upb', 'dn', 'dnb', 'trim0', 'trim1', 'trim2', 'trim3', 'force0', 'force1']:
        s.port('ipin', p)
    for p in ['vc_lo', 'vc_mid', 'vc_hi', 'ibias']:
        s.port('ipin', p)
    for p in ['vctrl', 'vdd', 'vss']:
        s.port('iopin', p)
    L2 = '42n'

    s.section('BIAS AND TRIM')
    s.fet('NIB', 'n', 'ibias', 'ibias', 'vss', 'vss', 9, L2, 'nfin 9: 1.1 uA a fin, trim unit')
    s.fet('NTB', 'n', 'tb0', 'ibias', 'vss', 'vss', 10, L2, 'nfin 10: base of 10 units')
    s.fet('NSB', 'n', 'tsum', 'vdd', 'tb0', 'vss', 4, note='always on, matches bit switches')
    for bit, fins in enumerate([1, 2, 4, 8]):
        s.fet('NTT%d' % bit, 'n', 'tb%d' % (bit + 1), 'ibias', 'vss', 'vss', fins, L2, 'nfin %d: %d units' % (fins, fins))
        s.fet('NST%d' % bit, 'n', 'tsum', 'trim%d' % bit, 'tb%d' % (bit + 1), 'vss', 4, note='trim switch')
    for k in range(4):
        s.fet('NPD%d' % k, 'p', 'tsum', 'tsum', 'vdd', 'vdd', 3, L2, 'four of nfin 3: averages mirror offset' if k == 0 else None)
    s.fet('NMB', 'n', 'vpt', 'ibias', 'vss', 'vss', 1, L2, 'nfin 1: 1.1 uA amplifier bias')
    s.fet('NPB', 'p', 'vpt', 'vpt', 'vdd', 'vdd', 1, L2)

    s.section('UP SOURCE AND DN SINK')
    for k in range(4):
        s.fet('NUP%d' % k, 'p', 'pup', 'tsum', 'vdd', 'vdd', 3, L2, 'copies the trim diode 1:1' if k == 0 else None)
    for k in range(4):
        s.fet('NDN%d' % k, 'n', 'ndn', 'vbn', 'vss', 'vss', 3, L2, 'gate set by the servo' if k == 0 else None)

    s.section('STEERING SWITCHES')
    s.fet('NSUV', 'p', 'vctrl', 'gupv', 'pup', 'vdd', 4, note='nfin 4: 30 mV at 20 uA')
    s.fet('NSUD', 'p', 'dum', 'gupd', 'pup', 'vdd', 4)
    s.fet('NSDV', 'n', 'vctrl', 'gdnv', 'ndn', 'vss', 4, note='nfin 4: 25 mV at 20 uA')
    s.fet('NSDD', 'n', 'dum', 'gdnd', 'ndn', 'vss', 4)

    s.section('STEERING LOGIC')
    s.nand('G1', 'up', 'nrm', 'gupv')
    s.nor('G2', 'upb', 'frc', 'gupd')
    s.nor('G3', 'dnb', 'frc', 'gdnv')
    s.nand('G4', 'dn', 'nrm', 'gdnd')
    s.fet('NPAG6', 'p', 'x_g6', 'up', 'vdd', 'vdd', 1, '42n', 'slow rise: samples after the switches settle')
    s.fet('NPBG6', 'p', 'trk', 'dn', 'x_g6', 'vdd', 1, '42n')
    s.fet('NPCG6', 'p', 'trk', 'nrm', 'vdd', 'vdd', 1, '42n')
    s.fet('NAG6', 'n', 'trk', 'up', 'x_h6', 'vss', 2, note='fast fall: holds before the switches move')
    s.fet('NBG6', 'n', 'trk', 'dn', 'x_h6', 'vss', 2)
    s.fet('NCG6', 'n', 'x_h6', 'nrm', 'vss', 'vss', 2)

    s.section('FORCE DECODE')
    s.nor('G7', 'force0', 'force1', 'nrm')
    s.inv('G8', 'nrm', 'frc')
    s.inv('G9', 'force0', 'f0b')
    s.inv('G10', 'force1', 'f1b')
    s.nor('G11', 'f0b', 'force1', 'slo')
    s.nor('G12', 'force0', 'f1b', 'smid')
    s.nor('G13', 'f0b', 'f1b', 'shi')

    s.section('SERVO REFERENCE MUX')
    s.fet('NRV', 'n', 'vctrl', 'nrm', 'vref', 'vss', 1)
    s.fet('NPRV', 'p', 'vctrl', 'frc', 'vref', 'vdd', 1)
    s.fet('NRL', 'n', 'vc_lo', 'slo', 'vref', 'vss', 1)
    s.fet('NRM', 'n', 'vc_mid', 'smid', 'vref', 'vss', 1)
    s.fet('NRH', 'n', 'vc_hi', 'shi', 'vref', 'vss', 1)
    s.fet('NFT', 'n', 'vctrl', 'frc', 'dum', 'vss', 4, note='ties dum to vctrl when forced')
    s.fet('NPFT', 'p', 'vctrl', 'nrm', 'dum', 'vdd', 4)

    s.section('SERVO AMPLIFIER')
    s.fet('NAT', 'n', 'tn', 'ibias', 'vss', 'vss', 1, L2, 'nfin 1: 1.1 uA tail sets servo bandwidth')
    s.fet('NA1', 'n', 'xn', 'dum', 'tn', 'vss', 2, L2)
    s.fet('NA2', 'n', 'vs', 'vref', 'tn', 'vss', 2, L2)
    s.fet('NL1', 'p', 'xn', 'xn', 'vdd', 'vdd', 2, L2)
    s.fet('NL2', 'p', 'vs', 'xn', 'vdd', 'vdd', 2, L2)
    s.fet('NAPT', 'p', 'tp', 'vpt', 'vdd', 'vdd', 1, L2, 'nfin 1: 1.1 uA tail')
    s.fet('NA3', 'p', 'yp', 'dum', 'tp', 'vdd', 2, L2)
    s.fet('NA4', 'p', 'vs', 'vref', 'tp', 'vdd', 2, L2)
    s.fet('NL3', 'n', 'yp', 'yp', 'vss', 'vss', 2, L2)
    s.fet('NL4', 'n', 'vs', 'yp', 'vss', 'vss', 2, L2)

    s.section('SAMPLE AND HOLD')
    s.fet('NSH', 'n', 'vs', 'trk', 'vbn', 'vss', 1, note='opens during up or dn pulses')
    s.res('RZ', '20k*rspread', 'vbn', 'hz', 'loop zero')
    s.cap('CB', '0.05p*cspread', 'vbn', 'vss', 'stiffens vbn against switch kicks')
    s.cap('CH', '2p*cspread', 'hz', 'vss', 'holds vbn between samples')
    s.cap('CD', '0.2p*cspread', 'dum', 'vss', 'slows dum during pulses')

    s.wireloads()
    s.write(Path(folder) / 'cp.sch')


if __name__ == '__main__':
    draw(output_folder())
