v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2, q fed back to d} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vss}
T {stage 1: a follows not q while in is low} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=a_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=q}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: two in series} 100 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 150 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=a_p}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=a}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {2 fins: two in series} 100 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 300 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=q}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {1 fin: matches the PMOS pair} 100 290 0 0 0.15 0.15 {}
T {stage 2: b precharged, falls at the rising edge if a is high} 360 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=in}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {2 fins: precharge in half a 15 GHz cycle} 500 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 150 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 120 0 0 {name=l17 lab=b}
C {lab_pin.sym} 380 150 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 180 0 0 {name=l19 lab=b_n}
C {lab_pin.sym} 420 150 0 0 {name=l20 lab=vss}
T {3 fins: b falls early, so q rises early} 500 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 300 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=b_n}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=in}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {3 fins: as above} 500 290 0 0 0.15 0.15 {}
T {stage 3: q = not b while in is high} 760 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=b}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {3 fins: q rise is the late edge} 900 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 150 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 120 0 0 {name=l29 lab=q}
C {lab_pin.sym} 780 150 0 0 {name=l30 lab=in}
C {lab_pin.sym} 820 180 0 0 {name=l31 lab=q_n}
C {lab_pin.sym} 820 150 0 0 {name=l32 lab=vss}
T {1 fin: slower q fall evens the duty} 900 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 300 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=q_n}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=b}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {1 fin: as above} 900 290 0 0 0.15 0.15 {}
T {buffer into the div_m clock} 1160 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
T {2 fins: light load on q} 1300 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 150 0 0 {name=N11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 120 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1180 150 0 0 {name=l42 lab=q}
C {lab_pin.sym} 1220 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l44 lab=vss}
T {3 fins: speeds the late edge, out duty near 51%} 1300 140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 1620 0 0 0 {name=l48 lab=vdd}
T {4 fins: 14 clock gates in div_m} 1700 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 150 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 120 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1580 150 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1620 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 150 0 0 {name=l52 lab=vss}
T {4 fins} 1700 140 0 0 0.15 0.15 {}
