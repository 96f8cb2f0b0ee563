#!/usr/bin/env python3
# Device lists of ptd_bias, ptd_pair, ptd_mirror and ptd_dac; writes their schematics and symbols.
# Run from the project's root: python3 xschem/gen/cells.py
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from emit import *
D = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), '')
def write(name, ports, devs, texts, **kw):
    open(D+name+'.sch','w').write(emit(name, ports, devs, texts, **kw))
    open(D+name+'.sym','w').write(symbol(name, ports))

# ---------------- ptd_bias
ports = [('VDDA','inout'),('VSS','inout'),('aon','in'),('vg','out'),('vbn','out'),('vbp','out'),('vcn','out'),('vcp','out')]
V='VDDA'; G='VSS'
devs = [
 pmos('Minvp','aonn','aon',V,V,'0.5u','0.5u', note='aon inverter'),
 nmos('Minvn','aonn','aon',G,G,'0.5u','0.5u'),
 nmos('M1','n1','n1',G,G,'10u','1u',2, note='beta multiplier, weak inversion; hv type as the pair so n cancels in S'),
 nmos('M2','vbc','n1','rs',G,'80u','1u',16, note='K = 8: I_B = n Ut ln8 / RB, 1.0 uA at tt'),
 rhigh('RB1','rs','rb','0.5e-6','10.5e-6', note='RB = 2 units of rhigh, same unit as RL and Rw (63 k)'),
 rhigh('RB2','rb',G,'0.5e-6','10.5e-6'),
 pmos('M3','n1','vbc',V,V,'2u','4u', note='PMOS unit 2u/4u: I_B'),
 pmos('M4','vbc','vbc',V,V,'2u','4u', note='loop diode, kept free of the DAC gates'),
 pmos('M5','vbn','vbc',V,V,'2u','4u'),
 nmos('M6','vbn','vbn',G,G,'1u','4u', note='vbn diode, the NMOS unit'),
 pmos('M7','vcn','vbc',V,V,'2u','4u'),
 nmos('M8','vcn','vcn',G,G,'1u','8u', note='l = 8u: vcn leaves 0.25-0.45 V across the NMOS unit'),
 nmos('M9','vcp','vbn',G,G,'1u','4u'),
 pmos('M10','vcp','vcp',V,V,'2u','8u', note='l = 8u: vcp leaves 0.28-0.63 V across the PMOS unit'),
 pmos('M11','vg','vbc',V,V,'0.5u','4u', note='I_B/4 for the vg replica'),
 nmos('M12','vg','vg','vgs',G,'50u','1u',5, note='pair replica at the pair density (200u/1u at I_B)'),
 nmos('M13','vgs','vgs',G,G,'1u','4u', note='tail headroom: pair sources near 0.7-0.8 V'),
 nmos('M14','vbp','vbn',G,G,'1u','4u', note='I_B into the vbp diode'),
 pmos('M15','vbp','vbp',V,V,'2u','4u', note='vbp diode, the PMOS unit: drives the DAC gates (9 pF) apart from the loop'),
 pmos('Msu1','su1','aonn',V,V,'0.3u','50u', note='start-up pull-up, 4 x 0.3u/50u in series: 0.15 uA'),
 pmos('Msu2','su2','aonn','su1',V,'0.3u','50u'),
 pmos('Msu3','su3','aonn','su2',V,'0.3u','50u'),
 pmos('Msu4','x','aonn','su3',V,'0.3u','50u'),
 nmos('Mss','x','vbn',G,G,'4u','4u', note='sense: 4 I_B pulls x low once vbn is up'),
 nmos('Msc','x','aonn',G,G,'0.5u','0.5u', note='x low when aon = 0'),
 nmos('Msi','vbc','x',G,G,'0.3u','2u', note='injector: pulls vbp low until x falls'),
 pmos('Mc1','vbp','aon',V,V,'0.5u','0.5u', note='power-down clamps'),
 pmos('Mc7','vbc','aon',V,V,'0.5u','0.5u'),
 pmos('Mc2','vcp','aon',V,V,'0.5u','0.5u'),
 nmos('Mc3','vbn','aonn',G,G,'0.5u','0.5u'),
 nmos('Mc4','vcn','aonn',G,G,'0.5u','0.5u'),
 nmos('Mc5','vg','aonn',G,G,'0.5u','0.5u'),
 nmos('Mc6','n1','aonn',G,G,'0.5u','0.5u'),
 cpara('Cvbp','vbp',G,'50f', note='wire loads, bias lines to the core and window'),
 cpara('Cvcp','vcp',G,'50f'),
 cpara('Cvbn','vbn',G,'50f'),
 cpara('Cvcn','vcn',G,'50f'),
 cpara('Cvg','vg',G,'50f'),
]
write('ptd_bias', ports, devs, ['ptd_bias: self-biased beta multiplier with start-up'])

# ---------------- ptd_pair
ports = [('VSS','inout'),('dhot','inout'),('dref','inout'),('vg','in'),('vbn','in'),('vcn','in')]
devs = [
 nmos('Mhot','dhot','vg','tail',G,'200u','1u',20, note='transducer, 200 um2, weak inversion to 2.4 uA at 143 C'),
 nmos('Mref','dref','vg','tail',G,'200u','1u',20, note='matched to Mhot'),
 nmos('Mtc','tail','vcn','tb',G,'2u','1u',2, note='tail cascode, 2 units'),
 nmos('Mt','tb','vbn',G,G,'2u','4u',2, note='tail 2 I_B: 2 NMOS units'),
]
write('ptd_pair', ports, devs, ['ptd_pair: transducers Mhot and Mref'], cols=4)

# ---------------- ptd_mirror
ports = [('VDDA','inout'),('VSS','inout'),('dhot','inout'),('dref','inout'),('out','out'),('VREF','inout'),
         ('sref','inout'),('vbp','in'),('vcn','in'),('vcp','in'),('aon','in')]
devs = [
 pmos('Mh1','ah','dhot',V,V,'2u','4u', note='Mhot side input, one PMOS unit'),
 pmos('Mh1c','dhot','vcp','ah',V,'2u','1u', note='wide-swing cascode'),
 pmos('Mh2','bh','dhot',V,V,'12u','4u',6, note='Km = 6 copy into out'),
 pmos('Mh2c','out','vcp','bh',V,'12u','1u',6),
 pmos('Mr1','ar','dref',V,V,'2u','4u', note='Mref side input'),
 pmos('Mr1c','dref','vcp','ar',V,'2u','1u'),
 pmos('Mr2','br','dref',V,V,'12u','4u',6, note='Km = 6 copy into sref'),
 pmos('Mr2c','sref','vcp','br',V,'12u','1u',6),
 nmos('Mn1','an','sref',G,G,'6u','4u',6, note='NMOS mirror input, 6 units; DAC pos adds here'),
 nmos('Mn1c','sref','vcn','an',G,'6u','1u',6),
 nmos('Mn2','bn','sref',G,G,'6u','4u',6, note='1:1 sink from out'),
 nmos('Mn2c','out','vcn','bn',G,'6u','1u',6),
 pmos('Mk1','dhot','aon',V,V,'0.5u','0.5u', note='off: inputs to VDDA'),
 pmos('Mk2','dref','aon',V,V,'0.5u','0.5u'),
 cpara('Cout','out',G,'100f', note='wire load of out to both comparators'),
]
for i in range(48):
    a = 'out' if i == 0 else f'r{i}'
    b = 'VREF' if i == 47 else f'r{i+1}'
    devs.append(rhigh(f'RL{i}', a, b, '0.5e-6', '10.5e-6',
        note='RL = 48 RB units (1.5 M): S = 0.29 V/C at tt' if i == 0 else ''))
write('ptd_mirror', ports, devs, ['ptd_mirror: Iout = 6 (Ihot - Iref) into RL'])

# ---------------- ptd_dac
ports = [('VDDA','inout'),('VSS','inout')] + [(f'b{k}','in') for k in range(6,-1,-1)] + \
        [('iout','inout'),('vbp','in'),('vcp','in'),('aon','in')]
devs = []
for k in range(7):
    devs.append(pmos(f'Mip{k}', f'bn{k}', f'b{k}', V, V, '0.5u', '0.5u', note=f'bit {k} inverter'))
    devs.append(nmos(f'Min{k}', f'bn{k}', f'b{k}', G, G, '0.5u', '0.5u'))
    n = 2**k
    devs.append(pmos(f'Mc{k}', f'd{k}', 'vcp', f'c{k}', V, f'{n}u', '1u', n, note=f'bit {k} cascode, {n} x 1u/1u'))
    devs.append(pmos(f'Mso{k}', 'iout', f'bn{k}', f'd{k}', V, '0.5u', '0.5u', note='to iout'))
    devs.append(pmos(f'Msd{k}', G, f'b{k}', f'd{k}', V, '0.5u', '0.5u', note='to dump'))
devs.append(pmos('Moff', 'vbp', 'aon', V, V, '0.5u', '0.5u', note='off: vbp to VDDA'))
for k in range(7):
    devs.append(pmos(f'Mpu{k}', f'c{k}', 'aon', V, V, '0.5u', '0.5u', note='off: cascode sources to VDDA, no floating node' if k == 0 else ''))
for k in range(7):
    for j in range(2**k):
        devs.append(pmos(f'Mu{k}_{j}', f'c{k}', 'vbp', V, V, '0.5u', '20u',
            note=(f'bit {k}: {2**k} unit(s)' + ('; unit 0.5u/20u = I_B/20 (60 nA)' if k == 0 else '')) if j == 0 else ''))
write('ptd_dac', ports, devs, ['ptd_dac: 7-bit binary-weighted cascoded PMOS source'], cols=10)
