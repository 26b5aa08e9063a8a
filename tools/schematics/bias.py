from pathlib import Path

from . import drawn_by, output_folder
from .cp_sheet import Sch


def draw(folder):
    s = Sch('BIAS, TAP STRING AND REPLICA RC TIMER')
    s.text(drawn_by(__file__), 0, -440)
    for p in ['iref', 'ref_clk', 'en', 'rc_start']:
        s.port('ipin', p)
    for p in ['rc_done', 'ib_cp', 'ib_ldo', 'ib_vco', 'vref_ldo', 'vc_lo', 'vc_mid', 'vc_hi']:
        s.port('opin', p)
    for p in ['vdd', 'vss']:
        s.port('iopin', p)
    L2 = '42n'

    s.section('REFERENCE MIRROR')
    s.fet('NIR', 'n', 'iref', 'iref', 'vss', 'vss', 4, L2, 'nfin 4: 10 uA at 0.3 V')
    s.fet('NMR', 'n', 'xr', 'iref', 'vss', 'vss', 4, L2)
    s.fet('NER', 'n', 'pb', 'en', 'xr', 'vss', 4, note='cuts the mirror when en is low')
    s.fet('NPR', 'p', 'pd', 'pb', 'vdd', 'vdd', 4, L2, 'nfin 4: 10 uA at 0.37 V')
    s.res('RS', '6.5k*rspread', 'pd', 'pb', 'lifts pd so the diode Vds matches the taps')
    s.fet('NPE', 'p', 'pb', 'en', 'vdd', 'vdd', 1, note='pulls pb high when en is low')

    s.section('OUTPUT CURRENTS')
    s.fet('NPO1', 'p', 'ib_cp', 'pb', 'vdd', 'vdd', 4, L2, 'copies NPR 1:1')
    s.fet('NPO2', 'p', 'ib_ldo', 'pb', 'vdd', 'vdd', 4, L2)
    s.fet('NPO3', 'p', 'ib_vco', 'pb', 'vdd', 'vdd', 4, L2)

    s.section('TAP STRING')
    s.fet('NPS', 'p', 'vc_hi', 'pb', 'vdd', 'vdd', 4, L2, '10 uA into 40k')
    s.res('RT1', '10k*rspread', 'vc_hi', 'vc_mid')
    s.res('RT2', '5k*rspread', 'vc_mid', 'vref_ldo')
    s.res('RT3', '5k*rspread', 'vref_ldo', 'vc_lo')
    s.res('RT4', '20k*rspread', 'vc_lo', 'vss')

    s.section('RC TIMER')
    s.fet('NPT', 'p', 'vcap', 'pb', 'vdd', 'vdd', 1, L2, 'nfin 1: 2.5 uA charge current')
    s.cap('CT', '3.6p*cspread', 'vcap', 'vss', '3.6p to 0.2 V: 72 ref_clk cycles')
    s.fet('NDIS', 'n', 'vcap', 'rc_start', 'vss', 'vss', 2, note='holds CT discharged')
    s.fet('NPCT', 'p', 'tc', 'pb', 'vdd', 'vdd', 1, L2, 'comparator tail 2.5 uA')
    s.fet('NPC1', 'p', 'yc', 'vcap', 'tc', 'vdd', 2, L2, 'PMOS pair: inputs near 0.2 V')
    s.fet('NPC2', 'p', 'co', 'vc_lo', 'tc', 'vdd', 2, L2)
    s.fet('NMC1', 'n', 'yc', 'yc', 'vss', 'vss', 1, L2)
    s.fet('NMC2', 'n', 'co', 'yc', 'vss', 'vss', 1, L2)
    s.inv('I1', 'co', 'cob', 1)
    s.inv('I2', 'cob', 'rc_done', 2)

    s.wireloads()
    s.write(Path(folder) / 'bias.sch')


if __name__ == '__main__':
    draw(output_folder())
