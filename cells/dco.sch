v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-stage ring DCO with band, fine and proportional loads} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=band5}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=band4}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=band3}
C {ipin.sym} 300 -300 0 0 {name=p4 lab=band2}
C {ipin.sym} 400 -300 0 0 {name=p5 lab=band1}
C {ipin.sym} 500 -300 0 0 {name=p6 lab=band0}
C {ipin.sym} 600 -300 0 0 {name=p7 lab=fine9}
C {ipin.sym} 700 -300 0 0 {name=p8 lab=fine8}
C {ipin.sym} 800 -300 0 0 {name=p9 lab=fine7}
C {ipin.sym} 900 -300 0 0 {name=p10 lab=fine6}
C {ipin.sym} 1000 -300 0 0 {name=p11 lab=fine5}
C {ipin.sym} 1100 -300 0 0 {name=p12 lab=fine4}
C {ipin.sym} 1200 -300 0 0 {name=p13 lab=fine3}
C {ipin.sym} 1300 -300 0 0 {name=p14 lab=fine2}
C {ipin.sym} 1400 -300 0 0 {name=p15 lab=fine1}
C {ipin.sym} 1500 -300 0 0 {name=p16 lab=fine0}
C {ipin.sym} 1600 -300 0 0 {name=p17 lab=bb_up}
C {ipin.sym} 1700 -300 0 0 {name=p22 lab=m1}
C {ipin.sym} 1800 -300 0 0 {name=p23 lab=m0}
C {opin.sym} 1900 -300 0 0 {name=p18 lab=out}
C {opin.sym} 2000 -300 0 0 {name=p19 lab=outb}
C {iopin.sym} 2100 -300 0 0 {name=p20 lab=vdd}
C {iopin.sym} 2200 -300 0 0 {name=p21 lab=vss}

T {Ring} 0 -100 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=320}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ring1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ring2}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {320 fins, 40n: P is weaker at 40n, so 1.25x the N} 50 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ring2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ring1}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {256 fins, 40n: drive sets ring power and noise} 350 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=320}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ring2}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ring3}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {as stage 1} 650 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ring3}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ring2}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {as stage 1} 950 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=40n nfin=320}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ring3}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=ring1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {as stage 1} 1250 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ring1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ring3}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {as stage 1} 1550 40 0 0 0.15 0.15 {}

T {Taps} 0 100 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ring1}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {10 fins: sharp edges into div_tspc2} 50 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=out}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=ring1}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {8 fins: about 1 fF on the ring node} 350 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=ring2}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=outb}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
T {same tap for out_buffer} 650 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=ring2}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
T {same tap for out_buffer} 950 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=ring3}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=spare}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {dummy tap: ring3 loaded as the others} 1250 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=spare}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=ring3}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {dummy tap} 1550 240 0 0 0.15 0.15 {}

T {Band bank: pass, load, keeper per unit; 0 turns the load on} 0 300 0 0 0.25 0.25 {}
T {Bits 0 and 1 sit on ring1 alone at 3 and 6 units, which saves twelve devices. Their pass gates couple to one ring node only, so the band inputs need a stiff driver (about 100 ohm) to keep these two weights.} 0 330 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N13 model=pmos_slvt l=20n nfin=120}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=ring1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=band0_buffered}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=load0_1}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {3 x 40 fins: SLVT passes more of the swing} 50 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 400 0 0 {name=N14 model=nmos_slvt l=40n nfin=264}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=load0_1}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
T {3 x 88 fins, 40n: more gate cap per fin} 350 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=load0_1}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=band0_buffered}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {1 fin: holds the load low when off} 650 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 400 0 0 {name=N16 model=pmos_slvt l=20n nfin=240}
C {lab_pin.sym} 920 370 0 0 {name=l61 lab=ring1}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=band1_buffered}
C {lab_pin.sym} 920 430 0 0 {name=l63 lab=load1_1}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=vdd}
T {6 x 40 fins} 950 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=N17 model=nmos_slvt l=40n nfin=528}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=load1_1}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
T {6 x 88 fins} 1250 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=load1_1}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=band1_buffered}
C {lab_pin.sym} 1520 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=vss}
T {keeper} 1550 440 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 600 0 0 {name=N19 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=ring1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=band2_buffered}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=load2_1}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {4 x 40 fins} 50 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 600 0 0 {name=N20 model=nmos_slvt l=40n nfin=352}
C {lab_pin.sym} 320 570 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=load2_1}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=vss}
T {4 x 88 fins} 350 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=load2_1}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=band2_buffered}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=vss}
T {keeper} 650 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 600 0 0 {name=N22 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 920 570 0 0 {name=l85 lab=ring2}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=band2_buffered}
C {lab_pin.sym} 920 630 0 0 {name=l87 lab=load2_2}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=vdd}
T {4 x 40 fins} 950 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=N23 model=nmos_slvt l=40n nfin=352}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=load2_2}
C {lab_pin.sym} 1220 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=vss}
T {4 x 88 fins} 1250 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 600 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l93 lab=load2_2}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=band2_buffered}
C {lab_pin.sym} 1520 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l96 lab=vss}
T {keeper} 1550 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 600 0 0 {name=N25 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 1820 570 0 0 {name=l97 lab=ring3}
C {lab_pin.sym} 1780 600 0 0 {name=l98 lab=band2_buffered}
C {lab_pin.sym} 1820 630 0 0 {name=l99 lab=load2_3}
C {lab_pin.sym} 1820 600 0 0 {name=l100 lab=vdd}
T {4 x 40 fins} 1850 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=N26 model=nmos_slvt l=40n nfin=352}
C {lab_pin.sym} 2120 570 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l102 lab=load2_3}
C {lab_pin.sym} 2120 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l104 lab=vss}
T {4 x 88 fins} 2150 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 600 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 570 0 0 {name=l105 lab=load2_3}
C {lab_pin.sym} 2380 600 0 0 {name=l106 lab=band2_buffered}
C {lab_pin.sym} 2420 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l108 lab=vss}
T {keeper} 2450 640 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 800 0 0 {name=N28 model=pmos_slvt l=20n nfin=320}
C {lab_pin.sym} 20 770 0 0 {name=l109 lab=ring1}
C {lab_pin.sym} -20 800 0 0 {name=l110 lab=band3_buffered}
C {lab_pin.sym} 20 830 0 0 {name=l111 lab=load3_1}
C {lab_pin.sym} 20 800 0 0 {name=l112 lab=vdd}
T {8 x 40 fins} 50 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 800 0 0 {name=N29 model=nmos_slvt l=40n nfin=704}
C {lab_pin.sym} 320 770 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l114 lab=load3_1}
C {lab_pin.sym} 320 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l116 lab=vss}
T {8 x 88 fins} 350 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 800 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l117 lab=load3_1}
C {lab_pin.sym} 580 800 0 0 {name=l118 lab=band3_buffered}
C {lab_pin.sym} 620 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l120 lab=vss}
T {keeper} 650 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 800 0 0 {name=N31 model=pmos_slvt l=20n nfin=320}
C {lab_pin.sym} 920 770 0 0 {name=l121 lab=ring2}
C {lab_pin.sym} 880 800 0 0 {name=l122 lab=band3_buffered}
C {lab_pin.sym} 920 830 0 0 {name=l123 lab=load3_2}
C {lab_pin.sym} 920 800 0 0 {name=l124 lab=vdd}
T {8 x 40 fins} 950 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 800 0 0 {name=N32 model=nmos_slvt l=40n nfin=704}
C {lab_pin.sym} 1220 770 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l126 lab=load3_2}
C {lab_pin.sym} 1220 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l128 lab=vss}
T {8 x 88 fins} 1250 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 800 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 770 0 0 {name=l129 lab=load3_2}
C {lab_pin.sym} 1480 800 0 0 {name=l130 lab=band3_buffered}
C {lab_pin.sym} 1520 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l132 lab=vss}
T {keeper} 1550 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 800 0 0 {name=N34 model=pmos_slvt l=20n nfin=320}
C {lab_pin.sym} 1820 770 0 0 {name=l133 lab=ring3}
C {lab_pin.sym} 1780 800 0 0 {name=l134 lab=band3_buffered}
C {lab_pin.sym} 1820 830 0 0 {name=l135 lab=load3_3}
C {lab_pin.sym} 1820 800 0 0 {name=l136 lab=vdd}
T {8 x 40 fins} 1850 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 800 0 0 {name=N35 model=nmos_slvt l=40n nfin=704}
C {lab_pin.sym} 2120 770 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l138 lab=load3_3}
C {lab_pin.sym} 2120 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l140 lab=vss}
T {8 x 88 fins} 2150 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 800 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 770 0 0 {name=l141 lab=load3_3}
C {lab_pin.sym} 2380 800 0 0 {name=l142 lab=band3_buffered}
C {lab_pin.sym} 2420 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l144 lab=vss}
T {keeper} 2450 840 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 1000 0 0 {name=N37 model=pmos_slvt l=20n nfin=640}
C {lab_pin.sym} 20 970 0 0 {name=l145 lab=ring1}
C {lab_pin.sym} -20 1000 0 0 {name=l146 lab=band4_buffered}
C {lab_pin.sym} 20 1030 0 0 {name=l147 lab=load4_1}
C {lab_pin.sym} 20 1000 0 0 {name=l148 lab=vdd}
T {16 x 40 fins} 50 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1000 0 0 {name=N38 model=nmos_slvt l=40n nfin=1408}
C {lab_pin.sym} 320 970 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l150 lab=load4_1}
C {lab_pin.sym} 320 1030 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l152 lab=vss}
T {16 x 88 fins} 350 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1000 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l153 lab=load4_1}
C {lab_pin.sym} 580 1000 0 0 {name=l154 lab=band4_buffered}
C {lab_pin.sym} 620 1030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l156 lab=vss}
T {keeper} 650 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 1000 0 0 {name=N40 model=pmos_slvt l=20n nfin=640}
C {lab_pin.sym} 920 970 0 0 {name=l157 lab=ring2}
C {lab_pin.sym} 880 1000 0 0 {name=l158 lab=band4_buffered}
C {lab_pin.sym} 920 1030 0 0 {name=l159 lab=load4_2}
C {lab_pin.sym} 920 1000 0 0 {name=l160 lab=vdd}
T {16 x 40 fins} 950 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1000 0 0 {name=N41 model=nmos_slvt l=40n nfin=1408}
C {lab_pin.sym} 1220 970 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l162 lab=load4_2}
C {lab_pin.sym} 1220 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l164 lab=vss}
T {16 x 88 fins} 1250 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1000 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 970 0 0 {name=l165 lab=load4_2}
C {lab_pin.sym} 1480 1000 0 0 {name=l166 lab=band4_buffered}
C {lab_pin.sym} 1520 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l168 lab=vss}
T {keeper} 1550 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1000 0 0 {name=N43 model=pmos_slvt l=20n nfin=640}
C {lab_pin.sym} 1820 970 0 0 {name=l169 lab=ring3}
C {lab_pin.sym} 1780 1000 0 0 {name=l170 lab=band4_buffered}
C {lab_pin.sym} 1820 1030 0 0 {name=l171 lab=load4_3}
C {lab_pin.sym} 1820 1000 0 0 {name=l172 lab=vdd}
T {16 x 40 fins} 1850 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1000 0 0 {name=N44 model=nmos_slvt l=40n nfin=1408}
C {lab_pin.sym} 2120 970 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2080 1000 0 0 {name=l174 lab=load4_3}
C {lab_pin.sym} 2120 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l176 lab=vss}
T {16 x 88 fins} 2150 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 1000 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 970 0 0 {name=l177 lab=load4_3}
C {lab_pin.sym} 2380 1000 0 0 {name=l178 lab=band4_buffered}
C {lab_pin.sym} 2420 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l180 lab=vss}
T {keeper} 2450 1040 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 1200 0 0 {name=N46 model=pmos_slvt l=20n nfin=1280}
C {lab_pin.sym} 20 1170 0 0 {name=l181 lab=ring1}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=band5_buffered}
C {lab_pin.sym} 20 1230 0 0 {name=l183 lab=load5_1}
C {lab_pin.sym} 20 1200 0 0 {name=l184 lab=vdd}
T {32 x 40 fins} 50 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1200 0 0 {name=N47 model=nmos_slvt l=40n nfin=2816}
C {lab_pin.sym} 320 1170 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l186 lab=load5_1}
C {lab_pin.sym} 320 1230 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l188 lab=vss}
T {32 x 88 fins} 350 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1200 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l189 lab=load5_1}
C {lab_pin.sym} 580 1200 0 0 {name=l190 lab=band5_buffered}
C {lab_pin.sym} 620 1230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l192 lab=vss}
T {keeper} 650 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 1200 0 0 {name=N49 model=pmos_slvt l=20n nfin=1280}
C {lab_pin.sym} 920 1170 0 0 {name=l193 lab=ring2}
C {lab_pin.sym} 880 1200 0 0 {name=l194 lab=band5_buffered}
C {lab_pin.sym} 920 1230 0 0 {name=l195 lab=load5_2}
C {lab_pin.sym} 920 1200 0 0 {name=l196 lab=vdd}
T {32 x 40 fins} 950 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1200 0 0 {name=N50 model=nmos_slvt l=40n nfin=2816}
C {lab_pin.sym} 1220 1170 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l198 lab=load5_2}
C {lab_pin.sym} 1220 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l200 lab=vss}
T {32 x 88 fins} 1250 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1200 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l201 lab=load5_2}
C {lab_pin.sym} 1480 1200 0 0 {name=l202 lab=band5_buffered}
C {lab_pin.sym} 1520 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l204 lab=vss}
T {keeper} 1550 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1200 0 0 {name=N52 model=pmos_slvt l=20n nfin=1280}
C {lab_pin.sym} 1820 1170 0 0 {name=l205 lab=ring3}
C {lab_pin.sym} 1780 1200 0 0 {name=l206 lab=band5_buffered}
C {lab_pin.sym} 1820 1230 0 0 {name=l207 lab=load5_3}
C {lab_pin.sym} 1820 1200 0 0 {name=l208 lab=vdd}
T {32 x 40 fins} 1850 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1200 0 0 {name=N53 model=nmos_slvt l=40n nfin=2816}
C {lab_pin.sym} 2120 1170 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l210 lab=load5_3}
C {lab_pin.sym} 2120 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l212 lab=vss}
T {32 x 88 fins} 2150 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 1200 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1170 0 0 {name=l213 lab=load5_3}
C {lab_pin.sym} 2380 1200 0 0 {name=l214 lab=band5_buffered}
C {lab_pin.sym} 2420 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l216 lab=vss}
T {keeper} 2450 1240 0 0 0.15 0.15 {}

T {Fine bank on ring2: driver and PMOS varactor per bit; 1 takes the load off} 0 1300 0 0 0.25 0.25 {}
T {Each driver has one fin for every five varactor fins. The drive node then ripples alike for every bit, so the weights stay binary.} 0 1330 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l218 lab=fine0}
C {lab_pin.sym} 20 1430 0 0 {name=l219 lab=drive0}
C {lab_pin.sym} 20 1400 0 0 {name=l220 lab=vdd}
T {1 fin per 5 varactor fins} 50 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1400 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1370 0 0 {name=l221 lab=drive0}
C {lab_pin.sym} 280 1400 0 0 {name=l222 lab=fine0}
C {lab_pin.sym} 320 1430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l224 lab=vss}
T {1 fin per 5 varactor fins} 350 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1400 0 0 {name=N57 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 620 1370 0 0 {name=l225 lab=drive0}
C {lab_pin.sym} 580 1400 0 0 {name=l226 lab=ring2}
C {lab_pin.sym} 620 1430 0 0 {name=l227 lab=drive0}
C {lab_pin.sym} 620 1400 0 0 {name=l228 lab=vdd}
T {5 fins: LSB near 90 ppm at 5.0 GHz} 650 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 1400 0 0 {name=N58 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l230 lab=fine1}
C {lab_pin.sym} 920 1430 0 0 {name=l231 lab=drive1}
C {lab_pin.sym} 920 1400 0 0 {name=l232 lab=vdd}
T {2 fins} 950 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1400 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l233 lab=drive1}
C {lab_pin.sym} 1180 1400 0 0 {name=l234 lab=fine1}
C {lab_pin.sym} 1220 1430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l236 lab=vss}
T {2 fins} 1250 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1400 0 0 {name=N60 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1520 1370 0 0 {name=l237 lab=drive1}
C {lab_pin.sym} 1480 1400 0 0 {name=l238 lab=ring2}
C {lab_pin.sym} 1520 1430 0 0 {name=l239 lab=drive1}
C {lab_pin.sym} 1520 1400 0 0 {name=l240 lab=vdd}
T {2 x 5 fins} 1550 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1400 0 0 {name=N61 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 1370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1780 1400 0 0 {name=l242 lab=fine2}
C {lab_pin.sym} 1820 1430 0 0 {name=l243 lab=drive2}
C {lab_pin.sym} 1820 1400 0 0 {name=l244 lab=vdd}
T {4 fins} 1850 1440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1400 0 0 {name=N62 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1370 0 0 {name=l245 lab=drive2}
C {lab_pin.sym} 2080 1400 0 0 {name=l246 lab=fine2}
C {lab_pin.sym} 2120 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l248 lab=vss}
T {4 fins} 2150 1440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 1400 0 0 {name=N63 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2420 1370 0 0 {name=l249 lab=drive2}
C {lab_pin.sym} 2380 1400 0 0 {name=l250 lab=ring2}
C {lab_pin.sym} 2420 1430 0 0 {name=l251 lab=drive2}
C {lab_pin.sym} 2420 1400 0 0 {name=l252 lab=vdd}
T {4 x 5 fins} 2450 1440 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 1600 0 0 {name=N64 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 1570 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l254 lab=fine3}
C {lab_pin.sym} 20 1630 0 0 {name=l255 lab=drive3}
C {lab_pin.sym} 20 1600 0 0 {name=l256 lab=vdd}
T {8 fins} 50 1640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1600 0 0 {name=N65 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 1570 0 0 {name=l257 lab=drive3}
C {lab_pin.sym} 280 1600 0 0 {name=l258 lab=fine3}
C {lab_pin.sym} 320 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l260 lab=vss}
T {8 fins} 350 1640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1600 0 0 {name=N66 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 1570 0 0 {name=l261 lab=drive3}
C {lab_pin.sym} 580 1600 0 0 {name=l262 lab=ring2}
C {lab_pin.sym} 620 1630 0 0 {name=l263 lab=drive3}
C {lab_pin.sym} 620 1600 0 0 {name=l264 lab=vdd}
T {8 x 5 fins} 650 1640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 1600 0 0 {name=N67 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 920 1570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l266 lab=fine4}
C {lab_pin.sym} 920 1630 0 0 {name=l267 lab=drive4}
C {lab_pin.sym} 920 1600 0 0 {name=l268 lab=vdd}
T {16 fins} 950 1640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1600 0 0 {name=N68 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 1570 0 0 {name=l269 lab=drive4}
C {lab_pin.sym} 1180 1600 0 0 {name=l270 lab=fine4}
C {lab_pin.sym} 1220 1630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l272 lab=vss}
T {16 fins} 1250 1640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1600 0 0 {name=N69 model=pmos_lvt l=20n nfin=80}
C {lab_pin.sym} 1520 1570 0 0 {name=l273 lab=drive4}
C {lab_pin.sym} 1480 1600 0 0 {name=l274 lab=ring2}
C {lab_pin.sym} 1520 1630 0 0 {name=l275 lab=drive4}
C {lab_pin.sym} 1520 1600 0 0 {name=l276 lab=vdd}
T {16 x 5 fins} 1550 1640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1600 0 0 {name=N70 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1820 1570 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1780 1600 0 0 {name=l278 lab=fine5}
C {lab_pin.sym} 1820 1630 0 0 {name=l279 lab=drive5}
C {lab_pin.sym} 1820 1600 0 0 {name=l280 lab=vdd}
T {32 fins} 1850 1640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1600 0 0 {name=N71 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2120 1570 0 0 {name=l281 lab=drive5}
C {lab_pin.sym} 2080 1600 0 0 {name=l282 lab=fine5}
C {lab_pin.sym} 2120 1630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l284 lab=vss}
T {32 fins} 2150 1640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 1600 0 0 {name=N72 model=pmos_lvt l=20n nfin=160}
C {lab_pin.sym} 2420 1570 0 0 {name=l285 lab=drive5}
C {lab_pin.sym} 2380 1600 0 0 {name=l286 lab=ring2}
C {lab_pin.sym} 2420 1630 0 0 {name=l287 lab=drive5}
C {lab_pin.sym} 2420 1600 0 0 {name=l288 lab=vdd}
T {32 x 5 fins} 2450 1640 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 1800 0 0 {name=N73 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=fine6}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=drive6}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=vdd}
T {64 fins} 50 1840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1800 0 0 {name=N74 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 320 1770 0 0 {name=l293 lab=drive6}
C {lab_pin.sym} 280 1800 0 0 {name=l294 lab=fine6}
C {lab_pin.sym} 320 1830 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l296 lab=vss}
T {64 fins} 350 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1800 0 0 {name=N75 model=pmos_lvt l=20n nfin=320}
C {lab_pin.sym} 620 1770 0 0 {name=l297 lab=drive6}
C {lab_pin.sym} 580 1800 0 0 {name=l298 lab=ring2}
C {lab_pin.sym} 620 1830 0 0 {name=l299 lab=drive6}
C {lab_pin.sym} 620 1800 0 0 {name=l300 lab=vdd}
T {64 x 5 fins} 650 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 1800 0 0 {name=N76 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 920 1770 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l302 lab=fine7}
C {lab_pin.sym} 920 1830 0 0 {name=l303 lab=drive7}
C {lab_pin.sym} 920 1800 0 0 {name=l304 lab=vdd}
T {128 fins} 950 1840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1800 0 0 {name=N77 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1220 1770 0 0 {name=l305 lab=drive7}
C {lab_pin.sym} 1180 1800 0 0 {name=l306 lab=fine7}
C {lab_pin.sym} 1220 1830 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l308 lab=vss}
T {128 fins} 1250 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1800 0 0 {name=N78 model=pmos_lvt l=20n nfin=640}
C {lab_pin.sym} 1520 1770 0 0 {name=l309 lab=drive7}
C {lab_pin.sym} 1480 1800 0 0 {name=l310 lab=ring2}
C {lab_pin.sym} 1520 1830 0 0 {name=l311 lab=drive7}
C {lab_pin.sym} 1520 1800 0 0 {name=l312 lab=vdd}
T {128 x 5 fins} 1550 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1800 0 0 {name=N79 model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1820 1770 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l314 lab=fine8_buffered}
C {lab_pin.sym} 1820 1830 0 0 {name=l315 lab=drive8}
C {lab_pin.sym} 1820 1800 0 0 {name=l316 lab=vdd}
T {256 fins} 1850 1840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1800 0 0 {name=N80 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 2120 1770 0 0 {name=l317 lab=drive8}
C {lab_pin.sym} 2080 1800 0 0 {name=l318 lab=fine8_buffered}
C {lab_pin.sym} 2120 1830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l320 lab=vss}
T {256 fins} 2150 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 1800 0 0 {name=N81 model=pmos_lvt l=20n nfin=1280}
C {lab_pin.sym} 2420 1770 0 0 {name=l321 lab=drive8}
C {lab_pin.sym} 2380 1800 0 0 {name=l322 lab=ring2}
C {lab_pin.sym} 2420 1830 0 0 {name=l323 lab=drive8}
C {lab_pin.sym} 2420 1800 0 0 {name=l324 lab=vdd}
T {256 x 5 fins} 2450 1840 0 0 0.15 0.15 {}

C {asap7/pfet.sym} 0 2000 0 0 {name=N82 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 20 1970 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l326 lab=fine9_buffered}
C {lab_pin.sym} 20 2030 0 0 {name=l327 lab=drive9}
C {lab_pin.sym} 20 2000 0 0 {name=l328 lab=vdd}
T {512 fins} 50 2040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 2000 0 0 {name=N83 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 320 1970 0 0 {name=l329 lab=drive9}
C {lab_pin.sym} 280 2000 0 0 {name=l330 lab=fine9_buffered}
C {lab_pin.sym} 320 2030 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l332 lab=vss}
T {512 fins} 350 2040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2000 0 0 {name=N84 model=pmos_lvt l=20n nfin=2560}
C {lab_pin.sym} 620 1970 0 0 {name=l333 lab=drive9}
C {lab_pin.sym} 580 2000 0 0 {name=l334 lab=ring2}
C {lab_pin.sym} 620 2030 0 0 {name=l335 lab=drive9}
C {lab_pin.sym} 620 2000 0 0 {name=l336 lab=vdd}
T {512 x 5 fins} 650 2040 0 0 0.15 0.15 {}

T {Proportional unit on ring3; bb_up = 1 takes the load off} 0 2100 0 0 0.25 0.25 {}
T {An NMOS varactor was chosen because its swing moves least over the corners (2.1 to 2.9 ps, where a PMOS one gives 2.1 to 3.3 ps).} 0 2130 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=N85 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l338 lab=bb_up}
C {lab_pin.sym} 20 2230 0 0 {name=l339 lab=bb_n}
C {lab_pin.sym} 20 2200 0 0 {name=l340 lab=vdd}
T {2 fins: light load on the BBPD flop} 50 2240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 2200 0 0 {name=N86 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 2170 0 0 {name=l341 lab=bb_n}
C {lab_pin.sym} 280 2200 0 0 {name=l342 lab=bb_up}
C {lab_pin.sym} 320 2230 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 320 2200 0 0 {name=l344 lab=vss}
T {2 fins} 350 2240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 2200 0 0 {name=N87 model=nmos_slvt l=40n nfin=13}
C {lab_pin.sym} 620 2170 0 0 {name=l345 lab=drive_bb}
C {lab_pin.sym} 580 2200 0 0 {name=l346 lab=ring3}
C {lab_pin.sym} 620 2230 0 0 {name=l347 lab=drive_bb}
C {lab_pin.sym} 620 2200 0 0 {name=l348 lab=vss}
T {13 fins, 40n: swing near 2.5 ps per reference cycle} 650 2240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 2200 0 0 {name=N88 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 920 2170 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 880 2200 0 0 {name=l350 lab=bb_n}
C {lab_pin.sym} 920 2230 0 0 {name=l351 lab=drive_bb}
C {lab_pin.sym} 920 2200 0 0 {name=l352 lab=vdd}
T {5 fins: holds the varactor's drive node quiet} 950 2240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2200 0 0 {name=N89 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1220 2170 0 0 {name=l353 lab=drive_bb}
C {lab_pin.sym} 1180 2200 0 0 {name=l354 lab=bb_n}
C {lab_pin.sym} 1220 2230 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l356 lab=vss}
T {5 fins} 1250 2240 0 0 0.15 0.15 {}

T {Code drivers} 0 2300 0 0 0.25 0.25 {}
T {The logic drives each code input through an output cell of about 3 kohm, so each input sees only a small first inverter. The band bits take two inverters because their pass gates need the code's own polarity. Fine bits 8 and 9 get a buffer so that their large drivers switch with the other bits, and a carry does not glitch the frequency.} 0 2330 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2400 0 0 {name=N90 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2370 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l358 lab=band5}
C {lab_pin.sym} 20 2430 0 0 {name=l359 lab=band5_inverted}
C {lab_pin.sym} 20 2400 0 0 {name=l360 lab=vdd}
T {6 fins: about 5 ps into the second stage} 50 2440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 2400 0 0 {name=N91 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 2370 0 0 {name=l361 lab=band5_inverted}
C {lab_pin.sym} 280 2400 0 0 {name=l362 lab=band5}
C {lab_pin.sym} 320 2430 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l364 lab=vss}
T {4 fins: light load on the logic} 350 2440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2400 0 0 {name=N92 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 2370 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=l366 lab=band5_inverted}
C {lab_pin.sym} 620 2430 0 0 {name=l367 lab=band5_buffered}
C {lab_pin.sym} 620 2400 0 0 {name=l368 lab=vdd}
T {40 fins: an off pass gate couples by its overlap only} 650 2440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 2400 0 0 {name=N93 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 2370 0 0 {name=l369 lab=band5_buffered}
C {lab_pin.sym} 880 2400 0 0 {name=l370 lab=band5_inverted}
C {lab_pin.sym} 920 2430 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l372 lab=vss}
T {32 fins: about 90 ohm, the drive the bank was tuned with} 950 2440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2600 0 0 {name=N94 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2570 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l374 lab=band4}
C {lab_pin.sym} 20 2630 0 0 {name=l375 lab=band4_inverted}
C {lab_pin.sym} 20 2600 0 0 {name=l376 lab=vdd}
T {as bit 5} 50 2640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 2600 0 0 {name=N95 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 2570 0 0 {name=l377 lab=band4_inverted}
C {lab_pin.sym} 280 2600 0 0 {name=l378 lab=band4}
C {lab_pin.sym} 320 2630 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 320 2600 0 0 {name=l380 lab=vss}
T {as bit 5} 350 2640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2600 0 0 {name=N96 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 2570 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 580 2600 0 0 {name=l382 lab=band4_inverted}
C {lab_pin.sym} 620 2630 0 0 {name=l383 lab=band4_buffered}
C {lab_pin.sym} 620 2600 0 0 {name=l384 lab=vdd}
T {as bit 5} 650 2640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 2600 0 0 {name=N97 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 2570 0 0 {name=l385 lab=band4_buffered}
C {lab_pin.sym} 880 2600 0 0 {name=l386 lab=band4_inverted}
C {lab_pin.sym} 920 2630 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 920 2600 0 0 {name=l388 lab=vss}
T {as bit 5} 950 2640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2800 0 0 {name=N98 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2770 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l390 lab=band3}
C {lab_pin.sym} 20 2830 0 0 {name=l391 lab=band3_inverted}
C {lab_pin.sym} 20 2800 0 0 {name=l392 lab=vdd}
T {as bit 5} 50 2840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 2800 0 0 {name=N99 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 2770 0 0 {name=l393 lab=band3_inverted}
C {lab_pin.sym} 280 2800 0 0 {name=l394 lab=band3}
C {lab_pin.sym} 320 2830 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 320 2800 0 0 {name=l396 lab=vss}
T {as bit 5} 350 2840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 2800 0 0 {name=N100 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 2770 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 580 2800 0 0 {name=l398 lab=band3_inverted}
C {lab_pin.sym} 620 2830 0 0 {name=l399 lab=band3_buffered}
C {lab_pin.sym} 620 2800 0 0 {name=l400 lab=vdd}
T {as bit 5} 650 2840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 2800 0 0 {name=N101 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 2770 0 0 {name=l401 lab=band3_buffered}
C {lab_pin.sym} 880 2800 0 0 {name=l402 lab=band3_inverted}
C {lab_pin.sym} 920 2830 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 920 2800 0 0 {name=l404 lab=vss}
T {as bit 5} 950 2840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3000 0 0 {name=N102 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2970 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l406 lab=band2}
C {lab_pin.sym} 20 3030 0 0 {name=l407 lab=band2_inverted}
C {lab_pin.sym} 20 3000 0 0 {name=l408 lab=vdd}
T {as bit 5} 50 3040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 3000 0 0 {name=N103 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 2970 0 0 {name=l409 lab=band2_inverted}
C {lab_pin.sym} 280 3000 0 0 {name=l410 lab=band2}
C {lab_pin.sym} 320 3030 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 320 3000 0 0 {name=l412 lab=vss}
T {as bit 5} 350 3040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3000 0 0 {name=N104 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 2970 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 580 3000 0 0 {name=l414 lab=band2_inverted}
C {lab_pin.sym} 620 3030 0 0 {name=l415 lab=band2_buffered}
C {lab_pin.sym} 620 3000 0 0 {name=l416 lab=vdd}
T {as bit 5} 650 3040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 3000 0 0 {name=N105 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 2970 0 0 {name=l417 lab=band2_buffered}
C {lab_pin.sym} 880 3000 0 0 {name=l418 lab=band2_inverted}
C {lab_pin.sym} 920 3030 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 920 3000 0 0 {name=l420 lab=vss}
T {as bit 5} 950 3040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3200 0 0 {name=N106 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 3170 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l422 lab=band1}
C {lab_pin.sym} 20 3230 0 0 {name=l423 lab=band1_inverted}
C {lab_pin.sym} 20 3200 0 0 {name=l424 lab=vdd}
T {as bit 5} 50 3240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 3200 0 0 {name=N107 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 3170 0 0 {name=l425 lab=band1_inverted}
C {lab_pin.sym} 280 3200 0 0 {name=l426 lab=band1}
C {lab_pin.sym} 320 3230 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 320 3200 0 0 {name=l428 lab=vss}
T {as bit 5} 350 3240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3200 0 0 {name=N108 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 3170 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 580 3200 0 0 {name=l430 lab=band1_inverted}
C {lab_pin.sym} 620 3230 0 0 {name=l431 lab=band1_buffered}
C {lab_pin.sym} 620 3200 0 0 {name=l432 lab=vdd}
T {as bit 5} 650 3240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 3200 0 0 {name=N109 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 3170 0 0 {name=l433 lab=band1_buffered}
C {lab_pin.sym} 880 3200 0 0 {name=l434 lab=band1_inverted}
C {lab_pin.sym} 920 3230 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l436 lab=vss}
T {as bit 5} 950 3240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3400 0 0 {name=N110 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 3370 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l438 lab=band0}
C {lab_pin.sym} 20 3430 0 0 {name=l439 lab=band0_inverted}
C {lab_pin.sym} 20 3400 0 0 {name=l440 lab=vdd}
T {as bit 5} 50 3440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 3400 0 0 {name=N111 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 3370 0 0 {name=l441 lab=band0_inverted}
C {lab_pin.sym} 280 3400 0 0 {name=l442 lab=band0}
C {lab_pin.sym} 320 3430 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 320 3400 0 0 {name=l444 lab=vss}
T {as bit 5} 350 3440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3400 0 0 {name=N112 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 3370 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 580 3400 0 0 {name=l446 lab=band0_inverted}
C {lab_pin.sym} 620 3430 0 0 {name=l447 lab=band0_buffered}
C {lab_pin.sym} 620 3400 0 0 {name=l448 lab=vdd}
T {as bit 5} 650 3440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 3400 0 0 {name=N113 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 3370 0 0 {name=l449 lab=band0_buffered}
C {lab_pin.sym} 880 3400 0 0 {name=l450 lab=band0_inverted}
C {lab_pin.sym} 920 3430 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 920 3400 0 0 {name=l452 lab=vss}
T {as bit 5} 950 3440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3600 0 0 {name=N114 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 3570 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l454 lab=fine9}
C {lab_pin.sym} 20 3630 0 0 {name=l455 lab=fine9_inverted}
C {lab_pin.sym} 20 3600 0 0 {name=l456 lab=vdd}
T {4 fins} 50 3640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 3600 0 0 {name=N115 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 3570 0 0 {name=l457 lab=fine9_inverted}
C {lab_pin.sym} 280 3600 0 0 {name=l458 lab=fine9}
C {lab_pin.sym} 320 3630 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 320 3600 0 0 {name=l460 lab=vss}
T {2 fins: light load on the logic} 350 3640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3600 0 0 {name=N116 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 3570 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l462 lab=fine9_inverted}
C {lab_pin.sym} 620 3630 0 0 {name=l463 lab=fine9_buffered}
C {lab_pin.sym} 620 3600 0 0 {name=l464 lab=vdd}
T {32 fins} 650 3640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 3600 0 0 {name=N117 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 920 3570 0 0 {name=l465 lab=fine9_buffered}
C {lab_pin.sym} 880 3600 0 0 {name=l466 lab=fine9_inverted}
C {lab_pin.sym} 920 3630 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 920 3600 0 0 {name=l468 lab=vss}
T {16 fins: about 15 ps into the 1024-fin driver} 950 3640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3800 0 0 {name=N118 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 3770 0 0 {name=l469 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l470 lab=fine8}
C {lab_pin.sym} 20 3830 0 0 {name=l471 lab=fine8_inverted}
C {lab_pin.sym} 20 3800 0 0 {name=l472 lab=vdd}
T {4 fins} 50 3840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 3800 0 0 {name=N119 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 3770 0 0 {name=l473 lab=fine8_inverted}
C {lab_pin.sym} 280 3800 0 0 {name=l474 lab=fine8}
C {lab_pin.sym} 320 3830 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 320 3800 0 0 {name=l476 lab=vss}
T {2 fins: light load on the logic} 350 3840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 3800 0 0 {name=N120 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 3770 0 0 {name=l477 lab=vdd}
C {lab_pin.sym} 580 3800 0 0 {name=l478 lab=fine8_inverted}
C {lab_pin.sym} 620 3830 0 0 {name=l479 lab=fine8_buffered}
C {lab_pin.sym} 620 3800 0 0 {name=l480 lab=vdd}
T {16 fins} 650 3840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 3800 0 0 {name=N121 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 3770 0 0 {name=l481 lab=fine8_buffered}
C {lab_pin.sym} 880 3800 0 0 {name=l482 lab=fine8_inverted}
C {lab_pin.sym} 920 3830 0 0 {name=l483 lab=vss}
C {lab_pin.sym} 920 3800 0 0 {name=l484 lab=vss}
T {8 fins: about 15 ps into the 512-fin driver} 950 3840 0 0 0.15 0.15 {}

T {Proportional units chosen by m} 0 4000 0 0 0.25 0.25 {}
T {beta grows with frequency, so the 13-fin unit alone gives too small a swing at M = 4 and too large a one at M = 6. At M = 4 a second unit switches with bb_up, and at M = 6 a unit on the opposite phase of bb_up takes some swing back. At M = 5 both stay off.} 0 4030 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 4100 0 0 {name=N122 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 4070 0 0 {name=l485 lab=vdd}
C {lab_pin.sym} -20 4100 0 0 {name=l486 lab=m1}
C {lab_pin.sym} 20 4130 0 0 {name=l487 lab=m4_stack1}
C {lab_pin.sym} 20 4100 0 0 {name=l488 lab=vdd}
T {2 fins each, three in series} 50 4140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 4100 0 0 {name=N123 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 4070 0 0 {name=l489 lab=m4_stack1}
C {lab_pin.sym} 280 4100 0 0 {name=l490 lab=m0}
C {lab_pin.sym} 320 4130 0 0 {name=l491 lab=m4_stack2}
C {lab_pin.sym} 320 4100 0 0 {name=l492 lab=vdd}
T {series} 350 4140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 4100 0 0 {name=N124 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 4070 0 0 {name=l493 lab=m4_stack2}
C {lab_pin.sym} 580 4100 0 0 {name=l494 lab=drive_bb}
C {lab_pin.sym} 620 4130 0 0 {name=l495 lab=m4_select}
C {lab_pin.sym} 620 4100 0 0 {name=l496 lab=vdd}
T {series} 650 4140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 4100 0 0 {name=N125 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 4070 0 0 {name=l497 lab=m4_select}
C {lab_pin.sym} 880 4100 0 0 {name=l498 lab=drive_bb}
C {lab_pin.sym} 920 4130 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 920 4100 0 0 {name=l500 lab=vss}
T {1 fin: drives one inverter} 950 4140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 4100 0 0 {name=N126 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 4070 0 0 {name=l501 lab=m4_select}
C {lab_pin.sym} 1180 4100 0 0 {name=l502 lab=m1}
C {lab_pin.sym} 1220 4130 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 1220 4100 0 0 {name=l504 lab=vss}
T {1 fin} 1250 4140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 4100 0 0 {name=N127 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4070 0 0 {name=l505 lab=m4_select}
C {lab_pin.sym} 1480 4100 0 0 {name=l506 lab=m0}
C {lab_pin.sym} 1520 4130 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 1520 4100 0 0 {name=l508 lab=vss}
T {1 fin} 1550 4140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 4300 0 0 {name=N128 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 4270 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} -20 4300 0 0 {name=l510 lab=m4_select}
C {lab_pin.sym} 20 4330 0 0 {name=l511 lab=drive_m4}
C {lab_pin.sym} 20 4300 0 0 {name=l512 lab=vdd}
T {2 fins} 50 4340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 4300 0 0 {name=N129 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 4270 0 0 {name=l513 lab=drive_m4}
C {lab_pin.sym} 280 4300 0 0 {name=l514 lab=m4_select}
C {lab_pin.sym} 320 4330 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 320 4300 0 0 {name=l516 lab=vss}
T {2 fins: as the 5-fin driver, scaled to the unit} 350 4340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 4300 0 0 {name=N130 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 620 4270 0 0 {name=l517 lab=drive_m4}
C {lab_pin.sym} 580 4300 0 0 {name=l518 lab=ring3}
C {lab_pin.sym} 620 4330 0 0 {name=l519 lab=drive_m4}
C {lab_pin.sym} 620 4300 0 0 {name=l520 lab=vss}
T {4 fins: M = 4 swing near that of M = 5} 650 4340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 4500 0 0 {name=N131 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 4470 0 0 {name=l521 lab=vdd}
C {lab_pin.sym} -20 4500 0 0 {name=l522 lab=drive_bb}
C {lab_pin.sym} 20 4530 0 0 {name=l523 lab=drive_m6}
C {lab_pin.sym} 20 4500 0 0 {name=l524 lab=vdd}
T {2 fins} 50 4540 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 4500 0 0 {name=N132 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 4470 0 0 {name=l525 lab=vdd}
C {lab_pin.sym} 280 4500 0 0 {name=l526 lab=m1}
C {lab_pin.sym} 320 4530 0 0 {name=l527 lab=drive_m6}
C {lab_pin.sym} 320 4500 0 0 {name=l528 lab=vdd}
T {2 fins} 350 4540 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 4500 0 0 {name=N133 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 4470 0 0 {name=l529 lab=drive_m6}
C {lab_pin.sym} 580 4500 0 0 {name=l530 lab=drive_bb}
C {lab_pin.sym} 620 4530 0 0 {name=l531 lab=m6_stack}
C {lab_pin.sym} 620 4500 0 0 {name=l532 lab=vss}
T {3 fins each, two in series} 650 4540 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 4500 0 0 {name=N134 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 4470 0 0 {name=l533 lab=m6_stack}
C {lab_pin.sym} 880 4500 0 0 {name=l534 lab=m1}
C {lab_pin.sym} 920 4530 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 920 4500 0 0 {name=l536 lab=vss}
T {series} 950 4540 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 4500 0 0 {name=N135 model=nmos_slvt l=45n nfin=2}
C {lab_pin.sym} 1220 4470 0 0 {name=l537 lab=drive_m6}
C {lab_pin.sym} 1180 4500 0 0 {name=l538 lab=ring3}
C {lab_pin.sym} 1220 4530 0 0 {name=l539 lab=drive_m6}
C {lab_pin.sym} 1220 4500 0 0 {name=l540 lab=vss}
T {2 fins, 45n: M = 6 swing near that of M = 5} 1250 4540 0 0 0.15 0.15 {}
