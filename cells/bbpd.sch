v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alexander phase detector: XNOR of the samples, retimed on the falling reference edge} -200 -260 0 0 0.3 0.3 {}
T {1 fin rvt throughout: 2 ns to settle, and low leakage keeps the dynamic nodes} -200 -130 0 0 0.15 0.15 {}
T {NOR of the samples stands in for both complements in the XNOR stage} -200 -60 0 0 0.15 0.15 {}
T {first stage of a falling-edge TSPC flop: x high for XOR while ref is high, same stack for i_s and q_s} -200 170 0 0 0.15 0.15 {}
T {second and third stages clocked by ref itself, so no clock inverter} -200 470 0 0 0.15 0.15 {}
T {2 fins lvt: drives the proportional-unit driver and the logic} 960 470 0 0 0.15 0.15 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=i_s}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=q_s}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=ref}
C {opin.sym} -60 -220 0 0 {name=p4 lab=bb_up}
C {iopin.sym} -60 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -60 -140 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=i_s}
C {lab_pin.sym} 20 30 0 0 {name=l1d lab=nor_p}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vdd}
C {asap7/pfet.sym} 160 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 -30 0 0 {name=l2s lab=nor_p}
C {lab_pin.sym} 140 0 0 0 {name=l2g lab=q_s}
C {lab_pin.sym} 180 30 0 0 {name=l2d lab=nor}
C {lab_pin.sym} 180 0 0 0 {name=l2b lab=vdd}
C {asap7/nfet.sym} 320 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l3d lab=nor}
C {lab_pin.sym} 300 0 0 0 {name=l3g lab=i_s}
C {lab_pin.sym} 340 30 0 0 {name=l3s lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l3b lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 -30 0 0 {name=l4d lab=nor}
C {lab_pin.sym} 460 0 0 0 {name=l4g lab=q_s}
C {lab_pin.sym} 500 30 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4b lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l5s lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l5g lab=nor}
C {lab_pin.sym} 20 330 0 0 {name=l5d lab=pa}
C {lab_pin.sym} 20 300 0 0 {name=l5b lab=vdd}
C {asap7/pfet.sym} 160 300 0 0 {name=N6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 270 0 0 {name=l6s lab=pa}
C {lab_pin.sym} 140 300 0 0 {name=l6g lab=i_s}
C {lab_pin.sym} 180 330 0 0 {name=l6d lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l6b lab=vdd}
C {asap7/pfet.sym} 320 300 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 270 0 0 {name=l7s lab=pa}
C {lab_pin.sym} 300 300 0 0 {name=l7g lab=q_s}
C {lab_pin.sym} 340 330 0 0 {name=l7d lab=x}
C {lab_pin.sym} 340 300 0 0 {name=l7b lab=vdd}
C {asap7/nfet.sym} 480 300 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 270 0 0 {name=l8d lab=x}
C {lab_pin.sym} 460 300 0 0 {name=l8g lab=ref}
C {lab_pin.sym} 500 330 0 0 {name=l8s lab=nd}
C {lab_pin.sym} 500 300 0 0 {name=l8b lab=vss}
C {asap7/nfet.sym} 640 300 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 270 0 0 {name=l9d lab=nd}
C {lab_pin.sym} 620 300 0 0 {name=l9g lab=i_s}
C {lab_pin.sym} 660 330 0 0 {name=l9s lab=na}
C {lab_pin.sym} 660 300 0 0 {name=l9b lab=vss}
C {asap7/nfet.sym} 800 300 0 0 {name=N10 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 270 0 0 {name=l10d lab=na}
C {lab_pin.sym} 780 300 0 0 {name=l10g lab=q_s}
C {lab_pin.sym} 820 330 0 0 {name=l10s lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l10b lab=vss}
C {asap7/nfet.sym} 960 300 0 0 {name=N11 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 270 0 0 {name=l11d lab=nd}
C {lab_pin.sym} 940 300 0 0 {name=l11g lab=nor}
C {lab_pin.sym} 980 330 0 0 {name=l11s lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l11b lab=vss}
C {asap7/nfet.sym} 0 600 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l12d lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l12g lab=ref}
C {lab_pin.sym} 20 630 0 0 {name=l12s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l12b lab=vss}
C {asap7/pfet.sym} 160 600 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 570 0 0 {name=l13s lab=pc}
C {lab_pin.sym} 140 600 0 0 {name=l13g lab=x}
C {lab_pin.sym} 180 630 0 0 {name=l13d lab=y}
C {lab_pin.sym} 180 600 0 0 {name=l13b lab=vdd}
C {asap7/pfet.sym} 320 600 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 570 0 0 {name=l14s lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l14g lab=ref}
C {lab_pin.sym} 340 630 0 0 {name=l14d lab=pc}
C {lab_pin.sym} 340 600 0 0 {name=l14b lab=vdd}
C {asap7/nfet.sym} 480 600 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 570 0 0 {name=l15d lab=late_n}
C {lab_pin.sym} 460 600 0 0 {name=l15g lab=y}
C {lab_pin.sym} 500 630 0 0 {name=l15s lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l15b lab=vss}
C {asap7/pfet.sym} 640 600 0 0 {name=N16 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 570 0 0 {name=l16s lab=pd}
C {lab_pin.sym} 620 600 0 0 {name=l16g lab=ref}
C {lab_pin.sym} 660 630 0 0 {name=l16d lab=late_n}
C {lab_pin.sym} 660 600 0 0 {name=l16b lab=vdd}
C {asap7/pfet.sym} 800 600 0 0 {name=N17 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l17s lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l17g lab=y}
C {lab_pin.sym} 820 630 0 0 {name=l17d lab=pd}
C {lab_pin.sym} 820 600 0 0 {name=l17b lab=vdd}
C {asap7/pfet.sym} 960 600 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 570 0 0 {name=l18s lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l18g lab=late_n}
C {lab_pin.sym} 980 630 0 0 {name=l18d lab=bb_up}
C {lab_pin.sym} 980 600 0 0 {name=l18b lab=vdd}
C {asap7/nfet.sym} 1120 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 570 0 0 {name=l19d lab=bb_up}
C {lab_pin.sym} 1100 600 0 0 {name=l19g lab=late_n}
C {lab_pin.sym} 1140 630 0 0 {name=l19s lab=vss}
C {lab_pin.sym} 1140 600 0 0 {name=l19b lab=vss}
