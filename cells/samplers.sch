v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I and Q samplers, sense-amplifier flops on the rising reference edge} -200 -1000 0 0 0.3 0.3 {}
T {I split: the always-on 40n gate delays the complement as much as the first inverter delays the true side;
2/2 fins in every inverter put rising and falling I at the same sampling point when I comes from div_ms2} -200 -420 0 0 0.15 0.15 {}
T {Q split, sized exactly as I} -200 -920 0 0 0.15 0.15 {}
T {clock gate: always on, 3 fins, delays the tails' clock as much as the split delays I, so the two track over corners} 1300 -130 0 0 0.15 0.15 {}
T {I sense amp: 4-fin tail on clk_d, 3-fin pair, 2-fin cross pair, 1-fin pull-ups and precharge;
the always-on 1-fin device across the pair keeps the loser low when I moves after the decision} -200 -130 0 0 0.15 0.15 {}
T {I latch: 2-fin set and reset pull-ups over a keeper pair whose 1-fin 40n NMOS they always overpower} -200 170 0 0 0.15 0.15 {}
T {Q sense amp, sized exactly as I so the two paths match} -200 470 0 0 0.15 0.15 {}
T {Q latch, as I} -200 770 0 0 0.15 0.15 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 -460 0 0 {name=p2 lab=i}
C {ipin.sym} -200 -420 0 0 {name=p3 lab=q}
C {opin.sym} -60 -500 0 0 {name=p4 lab=i_s}
C {opin.sym} -60 -460 0 0 {name=p5 lab=q_s}
C {iopin.sym} -60 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -60 -380 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} 0 -300 0 0 {name=Nig1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 -330 0 0 {name=lig1s lab=i}
C {lab_pin.sym} -20 -300 0 0 {name=lig1g lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=lig1d lab=i_g}
C {lab_pin.sym} 20 -300 0 0 {name=lig1b lab=vdd}
C {asap7/nfet.sym} 160 -300 0 0 {name=Nig2 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 180 -330 0 0 {name=lig2d lab=i_g}
C {lab_pin.sym} 140 -300 0 0 {name=lig2g lab=vdd}
C {lab_pin.sym} 180 -270 0 0 {name=lig2s lab=i}
C {lab_pin.sym} 180 -300 0 0 {name=lig2b lab=vss}
C {asap7/pfet.sym} 320 -300 0 0 {name=Nia1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -330 0 0 {name=lia1s lab=vdd}
C {lab_pin.sym} 300 -300 0 0 {name=lia1g lab=i_g}
C {lab_pin.sym} 340 -270 0 0 {name=lia1d lab=i_a}
C {lab_pin.sym} 340 -300 0 0 {name=lia1b lab=vdd}
C {asap7/nfet.sym} 480 -300 0 0 {name=Nia2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 -330 0 0 {name=lia2d lab=i_a}
C {lab_pin.sym} 460 -300 0 0 {name=lia2g lab=i_g}
C {lab_pin.sym} 500 -270 0 0 {name=lia2s lab=vss}
C {lab_pin.sym} 500 -300 0 0 {name=lia2b lab=vss}
C {asap7/pfet.sym} 640 -300 0 0 {name=Nic1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 -330 0 0 {name=lic1s lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=lic1g lab=i}
C {lab_pin.sym} 660 -270 0 0 {name=lic1d lab=i_c}
C {lab_pin.sym} 660 -300 0 0 {name=lic1b lab=vdd}
C {asap7/nfet.sym} 800 -300 0 0 {name=Nic2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -330 0 0 {name=lic2d lab=i_c}
C {lab_pin.sym} 780 -300 0 0 {name=lic2g lab=i}
C {lab_pin.sym} 820 -270 0 0 {name=lic2s lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=lic2b lab=vss}
C {asap7/pfet.sym} 960 -300 0 0 {name=Nib1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -330 0 0 {name=lib1s lab=vdd}
C {lab_pin.sym} 940 -300 0 0 {name=lib1g lab=i_c}
C {lab_pin.sym} 980 -270 0 0 {name=lib1d lab=i_b}
C {lab_pin.sym} 980 -300 0 0 {name=lib1b lab=vdd}
C {asap7/nfet.sym} 1120 -300 0 0 {name=Nib2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 -330 0 0 {name=lib2d lab=i_b}
C {lab_pin.sym} 1100 -300 0 0 {name=lib2g lab=i_c}
C {lab_pin.sym} 1140 -270 0 0 {name=lib2s lab=vss}
C {lab_pin.sym} 1140 -300 0 0 {name=lib2b lab=vss}
C {asap7/pfet.sym} 0 -800 0 0 {name=Nqg1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 -830 0 0 {name=lqg1s lab=q}
C {lab_pin.sym} -20 -800 0 0 {name=lqg1g lab=vss}
C {lab_pin.sym} 20 -770 0 0 {name=lqg1d lab=q_g}
C {lab_pin.sym} 20 -800 0 0 {name=lqg1b lab=vdd}
C {asap7/nfet.sym} 160 -800 0 0 {name=Nqg2 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 180 -830 0 0 {name=lqg2d lab=q_g}
C {lab_pin.sym} 140 -800 0 0 {name=lqg2g lab=vdd}
C {lab_pin.sym} 180 -770 0 0 {name=lqg2s lab=q}
C {lab_pin.sym} 180 -800 0 0 {name=lqg2b lab=vss}
C {asap7/pfet.sym} 320 -800 0 0 {name=Nqa1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -830 0 0 {name=lqa1s lab=vdd}
C {lab_pin.sym} 300 -800 0 0 {name=lqa1g lab=q_g}
C {lab_pin.sym} 340 -770 0 0 {name=lqa1d lab=q_a}
C {lab_pin.sym} 340 -800 0 0 {name=lqa1b lab=vdd}
C {asap7/nfet.sym} 480 -800 0 0 {name=Nqa2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 -830 0 0 {name=lqa2d lab=q_a}
C {lab_pin.sym} 460 -800 0 0 {name=lqa2g lab=q_g}
C {lab_pin.sym} 500 -770 0 0 {name=lqa2s lab=vss}
C {lab_pin.sym} 500 -800 0 0 {name=lqa2b lab=vss}
C {asap7/pfet.sym} 640 -800 0 0 {name=Nqc1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 -830 0 0 {name=lqc1s lab=vdd}
C {lab_pin.sym} 620 -800 0 0 {name=lqc1g lab=q}
C {lab_pin.sym} 660 -770 0 0 {name=lqc1d lab=q_c}
C {lab_pin.sym} 660 -800 0 0 {name=lqc1b lab=vdd}
C {asap7/nfet.sym} 800 -800 0 0 {name=Nqc2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -830 0 0 {name=lqc2d lab=q_c}
C {lab_pin.sym} 780 -800 0 0 {name=lqc2g lab=q}
C {lab_pin.sym} 820 -770 0 0 {name=lqc2s lab=vss}
C {lab_pin.sym} 820 -800 0 0 {name=lqc2b lab=vss}
C {asap7/pfet.sym} 960 -800 0 0 {name=Nqb1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -830 0 0 {name=lqb1s lab=vdd}
C {lab_pin.sym} 940 -800 0 0 {name=lqb1g lab=q_c}
C {lab_pin.sym} 980 -770 0 0 {name=lqb1d lab=q_b}
C {lab_pin.sym} 980 -800 0 0 {name=lqb1b lab=vdd}
C {asap7/nfet.sym} 1120 -800 0 0 {name=Nqb2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 -830 0 0 {name=lqb2d lab=q_b}
C {lab_pin.sym} 1100 -800 0 0 {name=lqb2g lab=q_c}
C {lab_pin.sym} 1140 -770 0 0 {name=lqb2s lab=vss}
C {lab_pin.sym} 1140 -800 0 0 {name=lqb2b lab=vss}
C {asap7/pfet.sym} 1300 -300 0 0 {name=Nk1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 -330 0 0 {name=lk1s lab=ref}
C {lab_pin.sym} 1280 -300 0 0 {name=lk1g lab=vss}
C {lab_pin.sym} 1320 -270 0 0 {name=lk1d lab=clk_d}
C {lab_pin.sym} 1320 -300 0 0 {name=lk1b lab=vdd}
C {asap7/nfet.sym} 1460 -300 0 0 {name=Nk2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1480 -330 0 0 {name=lk2d lab=clk_d}
C {lab_pin.sym} 1440 -300 0 0 {name=lk2g lab=vdd}
C {lab_pin.sym} 1480 -270 0 0 {name=lk2s lab=ref}
C {lab_pin.sym} 1480 -300 0 0 {name=lk2b lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=Ni1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=li1d lab=tail_i}
C {lab_pin.sym} -20 0 0 0 {name=li1g lab=clk_d}
C {lab_pin.sym} 20 30 0 0 {name=li1s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=li1b lab=vss}
C {asap7/nfet.sym} 160 0 0 0 {name=Ni2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 180 -30 0 0 {name=li2d lab=int_i}
C {lab_pin.sym} 140 0 0 0 {name=li2g lab=i_b}
C {lab_pin.sym} 180 30 0 0 {name=li2s lab=tail_i}
C {lab_pin.sym} 180 0 0 0 {name=li2b lab=vss}
C {asap7/nfet.sym} 320 0 0 0 {name=Ni3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 -30 0 0 {name=li3d lab=inr_i}
C {lab_pin.sym} 300 0 0 0 {name=li3g lab=i_a}
C {lab_pin.sym} 340 30 0 0 {name=li3s lab=tail_i}
C {lab_pin.sym} 340 0 0 0 {name=li3b lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=Ni4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 -30 0 0 {name=li4d lab=set_i}
C {lab_pin.sym} 460 0 0 0 {name=li4g lab=rst_i}
C {lab_pin.sym} 500 30 0 0 {name=li4s lab=int_i}
C {lab_pin.sym} 500 0 0 0 {name=li4b lab=vss}
C {asap7/nfet.sym} 640 0 0 0 {name=Ni5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=li5d lab=rst_i}
C {lab_pin.sym} 620 0 0 0 {name=li5g lab=set_i}
C {lab_pin.sym} 660 30 0 0 {name=li5s lab=inr_i}
C {lab_pin.sym} 660 0 0 0 {name=li5b lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=Ni6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=li6s lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=li6g lab=rst_i}
C {lab_pin.sym} 820 30 0 0 {name=li6d lab=set_i}
C {lab_pin.sym} 820 0 0 0 {name=li6b lab=vdd}
C {asap7/pfet.sym} 960 0 0 0 {name=Ni7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 0 {name=li7s lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=li7g lab=set_i}
C {lab_pin.sym} 980 30 0 0 {name=li7d lab=rst_i}
C {lab_pin.sym} 980 0 0 0 {name=li7b lab=vdd}
C {asap7/pfet.sym} 1120 0 0 0 {name=Ni8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 -30 0 0 {name=li8s lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=li8g lab=ref}
C {lab_pin.sym} 1140 30 0 0 {name=li8d lab=set_i}
C {lab_pin.sym} 1140 0 0 0 {name=li8b lab=vdd}
C {asap7/pfet.sym} 1280 0 0 0 {name=Ni9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=li9s lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=li9g lab=ref}
C {lab_pin.sym} 1300 30 0 0 {name=li9d lab=rst_i}
C {lab_pin.sym} 1300 0 0 0 {name=li9b lab=vdd}
C {asap7/pfet.sym} 1440 0 0 0 {name=Ni10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 -30 0 0 {name=li10s lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=li10g lab=ref}
C {lab_pin.sym} 1460 30 0 0 {name=li10d lab=int_i}
C {lab_pin.sym} 1460 0 0 0 {name=li10b lab=vdd}
C {asap7/pfet.sym} 1600 0 0 0 {name=Ni11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=li11s lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=li11g lab=ref}
C {lab_pin.sym} 1620 30 0 0 {name=li11d lab=inr_i}
C {lab_pin.sym} 1620 0 0 0 {name=li11b lab=vdd}
C {asap7/nfet.sym} 1760 0 0 0 {name=Ni20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 -30 0 0 {name=li20d lab=int_i}
C {lab_pin.sym} 1740 0 0 0 {name=li20g lab=vdd}
C {lab_pin.sym} 1780 30 0 0 {name=li20s lab=inr_i}
C {lab_pin.sym} 1780 0 0 0 {name=li20b lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=Ni12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=li12s lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=li12g lab=set_i}
C {lab_pin.sym} 20 330 0 0 {name=li12d lab=i_s}
C {lab_pin.sym} 20 300 0 0 {name=li12b lab=vdd}
C {asap7/pfet.sym} 160 300 0 0 {name=Ni13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 270 0 0 {name=li13s lab=vdd}
C {lab_pin.sym} 140 300 0 0 {name=li13g lab=i_sb}
C {lab_pin.sym} 180 330 0 0 {name=li13d lab=i_s}
C {lab_pin.sym} 180 300 0 0 {name=li13b lab=vdd}
C {asap7/nfet.sym} 320 300 0 0 {name=Ni14 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 340 270 0 0 {name=li14d lab=i_s}
C {lab_pin.sym} 300 300 0 0 {name=li14g lab=i_sb}
C {lab_pin.sym} 340 330 0 0 {name=li14s lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=li14b lab=vss}
C {asap7/pfet.sym} 640 300 0 0 {name=Ni16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 270 0 0 {name=li16s lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=li16g lab=rst_i}
C {lab_pin.sym} 660 330 0 0 {name=li16d lab=i_sb}
C {lab_pin.sym} 660 300 0 0 {name=li16b lab=vdd}
C {asap7/pfet.sym} 800 300 0 0 {name=Ni17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 270 0 0 {name=li17s lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=li17g lab=i_s}
C {lab_pin.sym} 820 330 0 0 {name=li17d lab=i_sb}
C {lab_pin.sym} 820 300 0 0 {name=li17b lab=vdd}
C {asap7/nfet.sym} 960 300 0 0 {name=Ni18 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 980 270 0 0 {name=li18d lab=i_sb}
C {lab_pin.sym} 940 300 0 0 {name=li18g lab=i_s}
C {lab_pin.sym} 980 330 0 0 {name=li18s lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=li18b lab=vss}
C {asap7/nfet.sym} 0 600 0 0 {name=Nq1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=lq1d lab=tail_q}
C {lab_pin.sym} -20 600 0 0 {name=lq1g lab=clk_d}
C {lab_pin.sym} 20 630 0 0 {name=lq1s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=lq1b lab=vss}
C {asap7/nfet.sym} 160 600 0 0 {name=Nq2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 180 570 0 0 {name=lq2d lab=int_q}
C {lab_pin.sym} 140 600 0 0 {name=lq2g lab=q_b}
C {lab_pin.sym} 180 630 0 0 {name=lq2s lab=tail_q}
C {lab_pin.sym} 180 600 0 0 {name=lq2b lab=vss}
C {asap7/nfet.sym} 320 600 0 0 {name=Nq3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 570 0 0 {name=lq3d lab=inr_q}
C {lab_pin.sym} 300 600 0 0 {name=lq3g lab=q_a}
C {lab_pin.sym} 340 630 0 0 {name=lq3s lab=tail_q}
C {lab_pin.sym} 340 600 0 0 {name=lq3b lab=vss}
C {asap7/nfet.sym} 480 600 0 0 {name=Nq4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 570 0 0 {name=lq4d lab=set_q}
C {lab_pin.sym} 460 600 0 0 {name=lq4g lab=rst_q}
C {lab_pin.sym} 500 630 0 0 {name=lq4s lab=int_q}
C {lab_pin.sym} 500 600 0 0 {name=lq4b lab=vss}
C {asap7/nfet.sym} 640 600 0 0 {name=Nq5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 570 0 0 {name=lq5d lab=rst_q}
C {lab_pin.sym} 620 600 0 0 {name=lq5g lab=set_q}
C {lab_pin.sym} 660 630 0 0 {name=lq5s lab=inr_q}
C {lab_pin.sym} 660 600 0 0 {name=lq5b lab=vss}
C {asap7/pfet.sym} 800 600 0 0 {name=Nq6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=lq6s lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=lq6g lab=rst_q}
C {lab_pin.sym} 820 630 0 0 {name=lq6d lab=set_q}
C {lab_pin.sym} 820 600 0 0 {name=lq6b lab=vdd}
C {asap7/pfet.sym} 960 600 0 0 {name=Nq7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 570 0 0 {name=lq7s lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=lq7g lab=set_q}
C {lab_pin.sym} 980 630 0 0 {name=lq7d lab=rst_q}
C {lab_pin.sym} 980 600 0 0 {name=lq7b lab=vdd}
C {asap7/pfet.sym} 1120 600 0 0 {name=Nq8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 570 0 0 {name=lq8s lab=vdd}
C {lab_pin.sym} 1100 600 0 0 {name=lq8g lab=ref}
C {lab_pin.sym} 1140 630 0 0 {name=lq8d lab=set_q}
C {lab_pin.sym} 1140 600 0 0 {name=lq8b lab=vdd}
C {asap7/pfet.sym} 1280 600 0 0 {name=Nq9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 570 0 0 {name=lq9s lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=lq9g lab=ref}
C {lab_pin.sym} 1300 630 0 0 {name=lq9d lab=rst_q}
C {lab_pin.sym} 1300 600 0 0 {name=lq9b lab=vdd}
C {asap7/pfet.sym} 1440 600 0 0 {name=Nq10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 570 0 0 {name=lq10s lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=lq10g lab=ref}
C {lab_pin.sym} 1460 630 0 0 {name=lq10d lab=int_q}
C {lab_pin.sym} 1460 600 0 0 {name=lq10b lab=vdd}
C {asap7/pfet.sym} 1600 600 0 0 {name=Nq11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 570 0 0 {name=lq11s lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=lq11g lab=ref}
C {lab_pin.sym} 1620 630 0 0 {name=lq11d lab=inr_q}
C {lab_pin.sym} 1620 600 0 0 {name=lq11b lab=vdd}
C {asap7/nfet.sym} 1760 600 0 0 {name=Nq20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 570 0 0 {name=lq20d lab=int_q}
C {lab_pin.sym} 1740 600 0 0 {name=lq20g lab=vdd}
C {lab_pin.sym} 1780 630 0 0 {name=lq20s lab=inr_q}
C {lab_pin.sym} 1780 600 0 0 {name=lq20b lab=vss}
C {asap7/pfet.sym} 0 900 0 0 {name=Nq12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=lq12s lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=lq12g lab=set_q}
C {lab_pin.sym} 20 930 0 0 {name=lq12d lab=q_s}
C {lab_pin.sym} 20 900 0 0 {name=lq12b lab=vdd}
C {asap7/pfet.sym} 160 900 0 0 {name=Nq13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 870 0 0 {name=lq13s lab=vdd}
C {lab_pin.sym} 140 900 0 0 {name=lq13g lab=q_sb}
C {lab_pin.sym} 180 930 0 0 {name=lq13d lab=q_s}
C {lab_pin.sym} 180 900 0 0 {name=lq13b lab=vdd}
C {asap7/nfet.sym} 320 900 0 0 {name=Nq14 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 340 870 0 0 {name=lq14d lab=q_s}
C {lab_pin.sym} 300 900 0 0 {name=lq14g lab=q_sb}
C {lab_pin.sym} 340 930 0 0 {name=lq14s lab=vss}
C {lab_pin.sym} 340 900 0 0 {name=lq14b lab=vss}
C {asap7/pfet.sym} 640 900 0 0 {name=Nq16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 870 0 0 {name=lq16s lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=lq16g lab=rst_q}
C {lab_pin.sym} 660 930 0 0 {name=lq16d lab=q_sb}
C {lab_pin.sym} 660 900 0 0 {name=lq16b lab=vdd}
C {asap7/pfet.sym} 800 900 0 0 {name=Nq17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 870 0 0 {name=lq17s lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=lq17g lab=q_s}
C {lab_pin.sym} 820 930 0 0 {name=lq17d lab=q_sb}
C {lab_pin.sym} 820 900 0 0 {name=lq17b lab=vdd}
C {asap7/nfet.sym} 960 900 0 0 {name=Nq18 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 980 870 0 0 {name=lq18d lab=q_sb}
C {lab_pin.sym} 940 900 0 0 {name=lq18g lab=q_s}
C {lab_pin.sym} 980 930 0 0 {name=lq18s lab=vss}
C {lab_pin.sym} 980 900 0 0 {name=lq18b lab=vss}
