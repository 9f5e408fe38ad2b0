v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Master-slave divide-by-2, I from the master and Q from the slave} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -200 0 0 {name=p2 lab=i}
C {opin.sym} -200 -160 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vss}
T {clocks} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: four clock gates} 100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {1 fin} 100 140 0 0 0.15 0.15 {}
T {clk goes through a pass gate that is always on. Its delay matches the clkb inverter, so both phases switch together and the I and Q edges stay within a few ps of quadrature.} -40 540 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {1 fin: delay of the clkb inverter} 100 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 450 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=clk}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=in}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
T {1 fin} 100 440 0 0 0.15 0.15 {}
T {master, open while clk is high: master = not slave} 360 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=master_p}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=slave}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {1 fin: under 2 GHz at the input} 500 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 150 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 120 0 0 {name=l21 lab=master_p}
C {lab_pin.sym} 420 180 0 0 {name=l22 lab=master}
C {lab_pin.sym} 380 150 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 420 150 0 0 {name=l24 lab=vdd}
T {1 fin} 500 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 300 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=master}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=master_n}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
T {1 fin} 500 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 450 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 420 0 0 {name=l29 lab=master_n}
C {lab_pin.sym} 380 450 0 0 {name=l30 lab=slave}
C {lab_pin.sym} 420 480 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l32 lab=vss}
T {1 fin} 500 440 0 0 0.15 0.15 {}
T {master keeper, on while clk is low} 760 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=master_kp}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=i}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
T {1 fin: holds master for up to 3 ns when hot} 900 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 150 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 120 0 0 {name=l37 lab=master_kp}
C {lab_pin.sym} 820 180 0 0 {name=l38 lab=master}
C {lab_pin.sym} 780 150 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 820 150 0 0 {name=l40 lab=vdd}
T {1 fin} 900 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 300 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=master}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=master_kn}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {1 fin} 900 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 450 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 420 0 0 {name=l45 lab=master_kn}
C {lab_pin.sym} 780 450 0 0 {name=l46 lab=i}
C {lab_pin.sym} 820 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l48 lab=vss}
T {1 fin} 900 440 0 0 0.15 0.15 {}
T {I driver} 1160 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l50 lab=i}
C {lab_pin.sym} 1180 0 0 0 {name=l51 lab=master}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdd}
T {2 fins: samplers, QFD guard and the slave} 1300 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 150 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 120 0 0 {name=l53 lab=i}
C {lab_pin.sym} 1180 150 0 0 {name=l54 lab=master}
C {lab_pin.sym} 1220 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l56 lab=vss}
T {2 fins} 1300 140 0 0 0.15 0.15 {}
T {slave, open while clk is low: slave = not i} 1560 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 0 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l58 lab=slave_p}
C {lab_pin.sym} 1580 0 0 0 {name=l59 lab=i}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vdd}
T {1 fin: same as the master} 1700 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 150 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 120 0 0 {name=l61 lab=slave_p}
C {lab_pin.sym} 1620 180 0 0 {name=l62 lab=slave}
C {lab_pin.sym} 1580 150 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 1620 150 0 0 {name=l64 lab=vdd}
T {1 fin} 1700 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 300 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 270 0 0 {name=l65 lab=slave}
C {lab_pin.sym} 1580 300 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 1620 330 0 0 {name=l67 lab=slave_n}
C {lab_pin.sym} 1620 300 0 0 {name=l68 lab=vss}
T {1 fin} 1700 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 450 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 420 0 0 {name=l69 lab=slave_n}
C {lab_pin.sym} 1580 450 0 0 {name=l70 lab=i}
C {lab_pin.sym} 1620 480 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 450 0 0 {name=l72 lab=vss}
T {1 fin} 1700 440 0 0 0.15 0.15 {}
T {slave keeper, on while clk is high} 1960 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l74 lab=slave_kp}
C {lab_pin.sym} 1980 0 0 0 {name=l75 lab=q}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=vdd}
T {1 fin: same as the master keeper} 2100 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 150 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 120 0 0 {name=l77 lab=slave_kp}
C {lab_pin.sym} 2020 180 0 0 {name=l78 lab=slave}
C {lab_pin.sym} 1980 150 0 0 {name=l79 lab=clkb}
C {lab_pin.sym} 2020 150 0 0 {name=l80 lab=vdd}
T {1 fin} 2100 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 300 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l81 lab=slave}
C {lab_pin.sym} 1980 300 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 2020 330 0 0 {name=l83 lab=slave_kn}
C {lab_pin.sym} 2020 300 0 0 {name=l84 lab=vss}
T {1 fin} 2100 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 450 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 420 0 0 {name=l85 lab=slave_kn}
C {lab_pin.sym} 1980 450 0 0 {name=l86 lab=q}
C {lab_pin.sym} 2020 480 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 450 0 0 {name=l88 lab=vss}
T {1 fin} 2100 440 0 0 0.15 0.15 {}
T {Q driver} 2360 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 0 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2380 0 0 0 {name=l91 lab=slave}
C {lab_pin.sym} 2420 0 0 0 {name=l92 lab=vdd}
T {2 fins: matches the I driver} 2500 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 150 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 120 0 0 {name=l93 lab=q}
C {lab_pin.sym} 2380 150 0 0 {name=l94 lab=slave}
C {lab_pin.sym} 2420 180 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2420 150 0 0 {name=l96 lab=vss}
T {2 fins} 2500 140 0 0 0.15 0.15 {}
