v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide by 4, 5 or 6 (m = M - 4), three TSPC flops and a half-cycle latch for M = 5} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=m1}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=m0}
C {opin.sym} -200 -300 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=vss}
T {mode: q2 tap off for /6} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=tap2}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=m1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: static level} 100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=tap2}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=m1}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {1 fin: static level} 100 140 0 0 0.15 0.15 {}
T {flop 1 input: a1 = not (q2 tap2 + q3 (m1 + m0))} 360 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=a1_n1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {2 fins: settles well inside a 7.5 GHz cycle} 500 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 150 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 120 0 0 {name=l13 lab=a1_n1}
C {lab_pin.sym} 380 150 0 0 {name=l14 lab=tap2}
C {lab_pin.sym} 420 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l16 lab=vss}
T {2 fins: stack partner} 500 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=q3}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=a1_n2}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {2 fins} 500 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 450 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 420 0 0 {name=l21 lab=a1_n2}
C {lab_pin.sym} 380 450 0 0 {name=l22 lab=m1}
C {lab_pin.sym} 420 480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l24 lab=vss}
T {2 fins: stack partner} 500 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=a1_n2}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=m0}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=vss}
T {2 fins: stack partner} 500 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=a1_p1}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=q2}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
T {2 fins: up to four in series for /4} 900 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 150 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 120 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 180 0 0 {name=l34 lab=a1_p1}
C {lab_pin.sym} 780 150 0 0 {name=l35 lab=tap2}
C {lab_pin.sym} 820 150 0 0 {name=l36 lab=vdd}
T {2 fins} 900 140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 300 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=a1_p1}
C {lab_pin.sym} 820 330 0 0 {name=l38 lab=a1_p2}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=q3}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vdd}
T {2 fins} 900 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 450 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 420 0 0 {name=l41 lab=a1_p1}
C {lab_pin.sym} 820 480 0 0 {name=l42 lab=a1_p3}
C {lab_pin.sym} 780 450 0 0 {name=l43 lab=m1}
C {lab_pin.sym} 820 450 0 0 {name=l44 lab=vdd}
T {2 fins} 900 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 600 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=a1_p3}
C {lab_pin.sym} 820 630 0 0 {name=l46 lab=a1_p2}
C {lab_pin.sym} 780 600 0 0 {name=l47 lab=m0}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=vdd}
T {2 fins} 900 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 750 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 720 0 0 {name=l49 lab=a1_p2}
C {lab_pin.sym} 820 780 0 0 {name=l50 lab=a1}
C {lab_pin.sym} 780 750 0 0 {name=l51 lab=in}
C {lab_pin.sym} 820 750 0 0 {name=l52 lab=vdd}
T {2 fins: clock gate next to a1} 900 740 0 0 0.15 0.15 {}
T {flop 1: q1 = a1 at the rising edge} 1160 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=in}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vdd}
T {2 fins: precharge} 1300 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 150 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 120 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 1180 150 0 0 {name=l58 lab=a1}
C {lab_pin.sym} 1220 180 0 0 {name=l59 lab=b1_n}
C {lab_pin.sym} 1220 150 0 0 {name=l60 lab=vss}
T {2 fins} 1300 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 300 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l61 lab=b1_n}
C {lab_pin.sym} 1180 300 0 0 {name=l62 lab=in}
C {lab_pin.sym} 1220 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l64 lab=vss}
T {2 fins} 1300 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 450 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 420 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 1180 450 0 0 {name=l67 lab=b1}
C {lab_pin.sym} 1220 450 0 0 {name=l68 lab=vdd}
T {2 fins: drives four gates} 1300 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=in}
C {lab_pin.sym} 1220 630 0 0 {name=l71 lab=q1_n}
C {lab_pin.sym} 1220 600 0 0 {name=l72 lab=vss}
T {2 fins} 1300 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 750 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 720 0 0 {name=l73 lab=q1_n}
C {lab_pin.sym} 1180 750 0 0 {name=l74 lab=b1}
C {lab_pin.sym} 1220 780 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 750 0 0 {name=l76 lab=vss}
T {2 fins} 1300 740 0 0 0.15 0.15 {}
T {flop 2 input: a2 = not (q2b q3 + q1b), which breaks the /6 lock-up loop} 1560 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=q2b}
C {lab_pin.sym} 1620 30 0 0 {name=l79 lab=a2_n}
C {lab_pin.sym} 1620 0 0 0 {name=l80 lab=vss}
T {2 fins} 1700 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 150 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 120 0 0 {name=l81 lab=a2_n}
C {lab_pin.sym} 1580 150 0 0 {name=l82 lab=q3}
C {lab_pin.sym} 1620 180 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 150 0 0 {name=l84 lab=vss}
T {2 fins} 1700 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 300 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 270 0 0 {name=l85 lab=a2}
C {lab_pin.sym} 1580 300 0 0 {name=l86 lab=q1b}
C {lab_pin.sym} 1620 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l88 lab=vss}
T {2 fins} 1700 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 450 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 420 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l90 lab=a2_p1}
C {lab_pin.sym} 1580 450 0 0 {name=l91 lab=q2b}
C {lab_pin.sym} 1620 450 0 0 {name=l92 lab=vdd}
T {2 fins: three in series} 1700 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 600 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l94 lab=a2_p1}
C {lab_pin.sym} 1580 600 0 0 {name=l95 lab=q3}
C {lab_pin.sym} 1620 600 0 0 {name=l96 lab=vdd}
T {2 fins} 1700 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 750 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 720 0 0 {name=l97 lab=a2_p1}
C {lab_pin.sym} 1620 780 0 0 {name=l98 lab=a2_p2}
C {lab_pin.sym} 1580 750 0 0 {name=l99 lab=q1b}
C {lab_pin.sym} 1620 750 0 0 {name=l100 lab=vdd}
T {2 fins} 1700 740 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 900 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 870 0 0 {name=l101 lab=a2_p2}
C {lab_pin.sym} 1620 930 0 0 {name=l102 lab=a2}
C {lab_pin.sym} 1580 900 0 0 {name=l103 lab=in}
C {lab_pin.sym} 1620 900 0 0 {name=l104 lab=vdd}
T {2 fins: clock gate next to a2} 1700 890 0 0 0.15 0.15 {}
T {flop 2: q2 = a2 at the rising edge} 1960 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l106 lab=b2}
C {lab_pin.sym} 1980 0 0 0 {name=l107 lab=in}
C {lab_pin.sym} 2020 0 0 0 {name=l108 lab=vdd}
T {2 fins: precharge} 2100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 150 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 120 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 1980 150 0 0 {name=l110 lab=a2}
C {lab_pin.sym} 2020 180 0 0 {name=l111 lab=b2_n}
C {lab_pin.sym} 2020 150 0 0 {name=l112 lab=vss}
T {2 fins} 2100 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 300 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 270 0 0 {name=l113 lab=b2_n}
C {lab_pin.sym} 1980 300 0 0 {name=l114 lab=in}
C {lab_pin.sym} 2020 330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l116 lab=vss}
T {2 fins} 2100 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 450 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 420 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 1980 450 0 0 {name=l119 lab=b2}
C {lab_pin.sym} 2020 450 0 0 {name=l120 lab=vdd}
T {2 fins: q2 has the largest fanout} 2100 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 600 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 0 {name=l121 lab=q2}
C {lab_pin.sym} 1980 600 0 0 {name=l122 lab=in}
C {lab_pin.sym} 2020 630 0 0 {name=l123 lab=q2_n}
C {lab_pin.sym} 2020 600 0 0 {name=l124 lab=vss}
T {2 fins} 2100 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 750 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 720 0 0 {name=l125 lab=q2_n}
C {lab_pin.sym} 1980 750 0 0 {name=l126 lab=b2}
C {lab_pin.sym} 2020 780 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 750 0 0 {name=l128 lab=vss}
T {2 fins} 2100 740 0 0 0.15 0.15 {}
T {flop 3 input: a3 = q2} 2360 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 0 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l130 lab=a3_p}
C {lab_pin.sym} 2380 0 0 0 {name=l131 lab=q2b}
C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=vdd}
T {2 fins: two in series} 2500 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 150 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 120 0 0 {name=l133 lab=a3_p}
C {lab_pin.sym} 2420 180 0 0 {name=l134 lab=a3}
C {lab_pin.sym} 2380 150 0 0 {name=l135 lab=in}
C {lab_pin.sym} 2420 150 0 0 {name=l136 lab=vdd}
T {2 fins} 2500 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 300 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 270 0 0 {name=l137 lab=a3}
C {lab_pin.sym} 2380 300 0 0 {name=l138 lab=q2b}
C {lab_pin.sym} 2420 330 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l140 lab=vss}
T {2 fins} 2500 290 0 0 0.15 0.15 {}
T {flop 3: q3 = a3 at the rising edge} 2760 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 0 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 -30 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l142 lab=b3}
C {lab_pin.sym} 2780 0 0 0 {name=l143 lab=in}
C {lab_pin.sym} 2820 0 0 0 {name=l144 lab=vdd}
T {2 fins: precharge} 2900 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 150 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 120 0 0 {name=l145 lab=b3}
C {lab_pin.sym} 2780 150 0 0 {name=l146 lab=a3}
C {lab_pin.sym} 2820 180 0 0 {name=l147 lab=b3_n}
C {lab_pin.sym} 2820 150 0 0 {name=l148 lab=vss}
T {2 fins} 2900 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 300 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 270 0 0 {name=l149 lab=b3_n}
C {lab_pin.sym} 2780 300 0 0 {name=l150 lab=in}
C {lab_pin.sym} 2820 330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l152 lab=vss}
T {2 fins} 2900 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2800 450 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 420 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l154 lab=q3}
C {lab_pin.sym} 2780 450 0 0 {name=l155 lab=b3}
C {lab_pin.sym} 2820 450 0 0 {name=l156 lab=vdd}
T {2 fins} 2900 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 600 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 570 0 0 {name=l157 lab=q3}
C {lab_pin.sym} 2780 600 0 0 {name=l158 lab=in}
C {lab_pin.sym} 2820 630 0 0 {name=l159 lab=q3_n}
C {lab_pin.sym} 2820 600 0 0 {name=l160 lab=vss}
T {2 fins} 2900 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 750 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 720 0 0 {name=l161 lab=q3_n}
C {lab_pin.sym} 2780 750 0 0 {name=l162 lab=b3}
C {lab_pin.sym} 2820 780 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2820 750 0 0 {name=l164 lab=vss}
T {2 fins} 2900 740 0 0 0.15 0.15 {}
T {complements} 3160 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 0 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 3220 30 0 0 {name=l166 lab=q1b}
C {lab_pin.sym} 3180 0 0 0 {name=l167 lab=q1}
C {lab_pin.sym} 3220 0 0 0 {name=l168 lab=vdd}
T {1 fin: two gates of load} 3300 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3200 150 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 120 0 0 {name=l169 lab=q1b}
C {lab_pin.sym} 3180 150 0 0 {name=l170 lab=q1}
C {lab_pin.sym} 3220 180 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 3220 150 0 0 {name=l172 lab=vss}
T {1 fin} 3300 140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3200 300 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 270 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 3220 330 0 0 {name=l174 lab=q2b}
C {lab_pin.sym} 3180 300 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 3220 300 0 0 {name=l176 lab=vdd}
T {1 fin: four gates, half a cycle of slack} 3300 290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3200 450 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 420 0 0 {name=l177 lab=q2b}
C {lab_pin.sym} 3180 450 0 0 {name=l178 lab=q2}
C {lab_pin.sym} 3220 480 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 3220 450 0 0 {name=l180 lab=vss}
T {1 fin} 3300 440 0 0 0.15 0.15 {}
T {half-cycle latch: q2_half = q2, open while in is low} 3560 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3600 0 0 0 {name=N46 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3620 -30 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3620 30 0 0 {name=l182 lab=half_p1}
C {lab_pin.sym} 3580 0 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 3620 0 0 0 {name=l184 lab=vdd}
T {2 fins: half rises early, so q2_half falls early} 3700 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3600 150 0 0 {name=N47 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3620 120 0 0 {name=l185 lab=half_p1}
C {lab_pin.sym} 3620 180 0 0 {name=l186 lab=half}
C {lab_pin.sym} 3580 150 0 0 {name=l187 lab=in}
C {lab_pin.sym} 3620 150 0 0 {name=l188 lab=vdd}
T {2 fins} 3700 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3600 300 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3620 270 0 0 {name=l189 lab=half}
C {lab_pin.sym} 3580 300 0 0 {name=l190 lab=q2}
C {lab_pin.sym} 3620 330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3620 300 0 0 {name=l192 lab=vss}
T {2 fins} 3700 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3600 450 0 0 {name=N49 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3620 420 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 3620 480 0 0 {name=l194 lab=half_p2}
C {lab_pin.sym} 3580 450 0 0 {name=l195 lab=half}
C {lab_pin.sym} 3620 450 0 0 {name=l196 lab=vdd}
T {1 fin: slow q2_half rise evens the /4 and /6 duty} 3700 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3600 600 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3620 570 0 0 {name=l197 lab=half_p2}
C {lab_pin.sym} 3620 630 0 0 {name=l198 lab=q2_half}
C {lab_pin.sym} 3580 600 0 0 {name=l199 lab=in}
C {lab_pin.sym} 3620 600 0 0 {name=l200 lab=vdd}
T {1 fin: as above} 3700 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3600 750 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3620 720 0 0 {name=l201 lab=q2_half}
C {lab_pin.sym} 3580 750 0 0 {name=l202 lab=half}
C {lab_pin.sym} 3620 780 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 3620 750 0 0 {name=l204 lab=vss}
T {2 fins: q2_half fall sets every rising out edge} 3700 740 0 0 0.15 0.15 {}
T {out = not (q2 m0 + q2_half)} 3960 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4000 0 0 0 {name=N52 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 -30 0 0 {name=l205 lab=out}
C {lab_pin.sym} 3980 0 0 0 {name=l206 lab=q2}
C {lab_pin.sym} 4020 30 0 0 {name=l207 lab=out_n}
C {lab_pin.sym} 4020 0 0 0 {name=l208 lab=vss}
T {2 fins: drives the div_ms2 input} 4100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4000 150 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 120 0 0 {name=l209 lab=out_n}
C {lab_pin.sym} 3980 150 0 0 {name=l210 lab=m0}
C {lab_pin.sym} 4020 180 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4020 150 0 0 {name=l212 lab=vss}
T {2 fins} 4100 140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4000 300 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 270 0 0 {name=l213 lab=out}
C {lab_pin.sym} 3980 300 0 0 {name=l214 lab=q2_half}
C {lab_pin.sym} 4020 330 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 4020 300 0 0 {name=l216 lab=vss}
T {2 fins} 4100 290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4000 450 0 0 {name=N55 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 420 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 4020 480 0 0 {name=l218 lab=out_p}
C {lab_pin.sym} 3980 450 0 0 {name=l219 lab=q2}
C {lab_pin.sym} 4020 450 0 0 {name=l220 lab=vdd}
T {2 fins} 4100 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4000 600 0 0 {name=N56 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 570 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 4020 630 0 0 {name=l222 lab=out_p}
C {lab_pin.sym} 3980 600 0 0 {name=l223 lab=m0}
C {lab_pin.sym} 4020 600 0 0 {name=l224 lab=vdd}
T {2 fins} 4100 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4000 750 0 0 {name=N57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 720 0 0 {name=l225 lab=out_p}
C {lab_pin.sym} 4020 780 0 0 {name=l226 lab=out}
C {lab_pin.sym} 3980 750 0 0 {name=l227 lab=q2_half}
C {lab_pin.sym} 4020 750 0 0 {name=l228 lab=vdd}
T {2 fins} 4100 740 0 0 0.15 0.15 {}
