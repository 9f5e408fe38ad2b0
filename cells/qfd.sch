v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-range digital quadricorrelator: transition classifier, hold, harmonic guard and retiming} -200 -300 0 0 0.3 0.3 {}
T {1 fin rvt: the logic has 2 ns to settle, and rvt leaks little enough for the dynamic nodes at 125 C} -200 -250 0 0 0.15 0.15 {}
T {clock and sample complements} -200 -110 0 0 0.15 0.15 {}
T {previous I sample, TSPC on the rising reference edge (output inverted), then its complement} -200 190 0 0 0.15 0.15 {}
T {previous Q sample, as I} -200 490 0 0 0.15 0.15 {}
T {not slow: i_s ? (q_s ? ip : qp_n) : (q_s ? qp : ip_n), transmission gates} -200 790 0 0 0.15 0.15 {}
T {not fast: i_s ? (q_s ? qp : ip) : (q_s ? ip_n : qp_n)} -200 1090 0 0 0.15 0.15 {}
T {hold trigger: a double step (slow_n and fast_n both low) or the guard (c2 and c1 both low)} -200 1390 0 0 0.15 0.15 {}
T {window counter, divide by 8 on the falling reference edge; w2 high is the clear} -200 1690 0 0 0.15 0.15 {}
T {hold counter on w0: trig sets 11, then 10, 00 and idle at 01, so up is held 6 or 7 cycles} -200 2290 0 0 0.15 0.15 {}
T {up retiming flop, falling reference edge: slow, h1 or not h2 (a NAND of the complements) in its first stage} -200 2890 0 0 0.15 0.15 {}
T {down retiming flop: fast, not h1 and h2 (a NOR of the complements) in its first stage} -200 3190 0 0 0.15 0.15 {}
T {I edge counter, set to 111 while w2 is high and counting down, so 6 edges leave c2 and c1 both low} -200 3490 0 0 0.15 0.15 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=i_s}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=q_s}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=i}
C {ipin.sym} -60 -220 0 0 {name=p4 lab=ref}
C {opin.sym} -60 -180 0 0 {name=p5 lab=qfd_up}
C {opin.sym} -60 -140 0 0 {name=p6 lab=qfd_dn}
C {iopin.sym} 80 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} 80 -180 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l1d lab=refb}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vdd}
C {asap7/nfet.sym} 160 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 -30 0 0 {name=l2d lab=refb}
C {lab_pin.sym} 140 0 0 0 {name=l2g lab=ref}
C {lab_pin.sym} 180 30 0 0 {name=l2s lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l2b lab=vss}
C {asap7/pfet.sym} 320 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l3s lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l3g lab=i_s}
C {lab_pin.sym} 340 30 0 0 {name=l3d lab=i_n}
C {lab_pin.sym} 340 0 0 0 {name=l3b lab=vdd}
C {asap7/nfet.sym} 480 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 -30 0 0 {name=l4d lab=i_n}
C {lab_pin.sym} 460 0 0 0 {name=l4g lab=i_s}
C {lab_pin.sym} 500 30 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4b lab=vss}
C {asap7/pfet.sym} 640 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l5s lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l5g lab=q_s}
C {lab_pin.sym} 660 30 0 0 {name=l5d lab=q_n}
C {lab_pin.sym} 660 0 0 0 {name=l5b lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l6d lab=q_n}
C {lab_pin.sym} 780 0 0 0 {name=l6g lab=q_s}
C {lab_pin.sym} 820 30 0 0 {name=l6s lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l6b lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l7s lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l7g lab=i_s}
C {lab_pin.sym} 20 330 0 0 {name=l7d lab=ipa}
C {lab_pin.sym} 20 300 0 0 {name=l7b lab=vdd}
C {asap7/pfet.sym} 160 300 0 0 {name=N8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 270 0 0 {name=l8s lab=ipa}
C {lab_pin.sym} 140 300 0 0 {name=l8g lab=ref}
C {lab_pin.sym} 180 330 0 0 {name=l8d lab=ipx}
C {lab_pin.sym} 180 300 0 0 {name=l8b lab=vdd}
C {asap7/nfet.sym} 320 300 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 270 0 0 {name=l9d lab=ipx}
C {lab_pin.sym} 300 300 0 0 {name=l9g lab=i_s}
C {lab_pin.sym} 340 330 0 0 {name=l9s lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=l9b lab=vss}
C {asap7/pfet.sym} 480 300 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 270 0 0 {name=l10s lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l10g lab=ref}
C {lab_pin.sym} 500 330 0 0 {name=l10d lab=ipy}
C {lab_pin.sym} 500 300 0 0 {name=l10b lab=vdd}
C {asap7/nfet.sym} 640 300 0 0 {name=N11 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 270 0 0 {name=l11d lab=ipy}
C {lab_pin.sym} 620 300 0 0 {name=l11g lab=ipx}
C {lab_pin.sym} 660 330 0 0 {name=l11s lab=ipb}
C {lab_pin.sym} 660 300 0 0 {name=l11b lab=vss}
C {asap7/nfet.sym} 800 300 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 270 0 0 {name=l12d lab=ipb}
C {lab_pin.sym} 780 300 0 0 {name=l12g lab=ref}
C {lab_pin.sym} 820 330 0 0 {name=l12s lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l12b lab=vss}
C {asap7/pfet.sym} 960 300 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 270 0 0 {name=l13s lab=vdd}
C {lab_pin.sym} 940 300 0 0 {name=l13g lab=ipy}
C {lab_pin.sym} 980 330 0 0 {name=l13d lab=ip_n}
C {lab_pin.sym} 980 300 0 0 {name=l13b lab=vdd}
C {asap7/nfet.sym} 1120 300 0 0 {name=N14 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 270 0 0 {name=l14d lab=ip_n}
C {lab_pin.sym} 1100 300 0 0 {name=l14g lab=ref}
C {lab_pin.sym} 1140 330 0 0 {name=l14s lab=ipc}
C {lab_pin.sym} 1140 300 0 0 {name=l14b lab=vss}
C {asap7/nfet.sym} 1280 300 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 270 0 0 {name=l15d lab=ipc}
C {lab_pin.sym} 1260 300 0 0 {name=l15g lab=ipy}
C {lab_pin.sym} 1300 330 0 0 {name=l15s lab=vss}
C {lab_pin.sym} 1300 300 0 0 {name=l15b lab=vss}
C {asap7/pfet.sym} 1440 300 0 0 {name=N16 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 270 0 0 {name=l16s lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l16g lab=ip_n}
C {lab_pin.sym} 1460 330 0 0 {name=l16d lab=ip}
C {lab_pin.sym} 1460 300 0 0 {name=l16b lab=vdd}
C {asap7/nfet.sym} 1600 300 0 0 {name=N17 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 270 0 0 {name=l17d lab=ip}
C {lab_pin.sym} 1580 300 0 0 {name=l17g lab=ip_n}
C {lab_pin.sym} 1620 330 0 0 {name=l17s lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l17b lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=N18 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l18s lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l18g lab=q_s}
C {lab_pin.sym} 20 630 0 0 {name=l18d lab=qpa}
C {lab_pin.sym} 20 600 0 0 {name=l18b lab=vdd}
C {asap7/pfet.sym} 160 600 0 0 {name=N19 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 570 0 0 {name=l19s lab=qpa}
C {lab_pin.sym} 140 600 0 0 {name=l19g lab=ref}
C {lab_pin.sym} 180 630 0 0 {name=l19d lab=qpx}
C {lab_pin.sym} 180 600 0 0 {name=l19b lab=vdd}
C {asap7/nfet.sym} 320 600 0 0 {name=N20 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 570 0 0 {name=l20d lab=qpx}
C {lab_pin.sym} 300 600 0 0 {name=l20g lab=q_s}
C {lab_pin.sym} 340 630 0 0 {name=l20s lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l20b lab=vss}
C {asap7/pfet.sym} 480 600 0 0 {name=N21 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 570 0 0 {name=l21s lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=l21g lab=ref}
C {lab_pin.sym} 500 630 0 0 {name=l21d lab=qpy}
C {lab_pin.sym} 500 600 0 0 {name=l21b lab=vdd}
C {asap7/nfet.sym} 640 600 0 0 {name=N22 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 570 0 0 {name=l22d lab=qpy}
C {lab_pin.sym} 620 600 0 0 {name=l22g lab=qpx}
C {lab_pin.sym} 660 630 0 0 {name=l22s lab=qpb}
C {lab_pin.sym} 660 600 0 0 {name=l22b lab=vss}
C {asap7/nfet.sym} 800 600 0 0 {name=N23 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l23d lab=qpb}
C {lab_pin.sym} 780 600 0 0 {name=l23g lab=ref}
C {lab_pin.sym} 820 630 0 0 {name=l23s lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l23b lab=vss}
C {asap7/pfet.sym} 960 600 0 0 {name=N24 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 570 0 0 {name=l24s lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l24g lab=qpy}
C {lab_pin.sym} 980 630 0 0 {name=l24d lab=qp_n}
C {lab_pin.sym} 980 600 0 0 {name=l24b lab=vdd}
C {asap7/nfet.sym} 1120 600 0 0 {name=N25 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 570 0 0 {name=l25d lab=qp_n}
C {lab_pin.sym} 1100 600 0 0 {name=l25g lab=ref}
C {lab_pin.sym} 1140 630 0 0 {name=l25s lab=qpc}
C {lab_pin.sym} 1140 600 0 0 {name=l25b lab=vss}
C {asap7/nfet.sym} 1280 600 0 0 {name=N26 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 570 0 0 {name=l26d lab=qpc}
C {lab_pin.sym} 1260 600 0 0 {name=l26g lab=qpy}
C {lab_pin.sym} 1300 630 0 0 {name=l26s lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l26b lab=vss}
C {asap7/pfet.sym} 1440 600 0 0 {name=N27 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 570 0 0 {name=l27s lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l27g lab=qp_n}
C {lab_pin.sym} 1460 630 0 0 {name=l27d lab=qp}
C {lab_pin.sym} 1460 600 0 0 {name=l27b lab=vdd}
C {asap7/nfet.sym} 1600 600 0 0 {name=N28 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 570 0 0 {name=l28d lab=qp}
C {lab_pin.sym} 1580 600 0 0 {name=l28g lab=qp_n}
C {lab_pin.sym} 1620 630 0 0 {name=l28s lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l28b lab=vss}
C {asap7/nfet.sym} 0 900 0 0 {name=N29 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l29d lab=su1}
C {lab_pin.sym} -20 900 0 0 {name=l29g lab=q_s}
C {lab_pin.sym} 20 930 0 0 {name=l29s lab=ip}
C {lab_pin.sym} 20 900 0 0 {name=l29b lab=vss}
C {asap7/pfet.sym} 160 900 0 0 {name=N30 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 870 0 0 {name=l30s lab=ip}
C {lab_pin.sym} 140 900 0 0 {name=l30g lab=q_n}
C {lab_pin.sym} 180 930 0 0 {name=l30d lab=su1}
C {lab_pin.sym} 180 900 0 0 {name=l30b lab=vdd}
C {asap7/nfet.sym} 320 900 0 0 {name=N31 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 870 0 0 {name=l31d lab=su1}
C {lab_pin.sym} 300 900 0 0 {name=l31g lab=q_n}
C {lab_pin.sym} 340 930 0 0 {name=l31s lab=qp_n}
C {lab_pin.sym} 340 900 0 0 {name=l31b lab=vss}
C {asap7/pfet.sym} 480 900 0 0 {name=N32 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 870 0 0 {name=l32s lab=qp_n}
C {lab_pin.sym} 460 900 0 0 {name=l32g lab=q_s}
C {lab_pin.sym} 500 930 0 0 {name=l32d lab=su1}
C {lab_pin.sym} 500 900 0 0 {name=l32b lab=vdd}
C {asap7/nfet.sym} 640 900 0 0 {name=N33 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 870 0 0 {name=l33d lab=su0}
C {lab_pin.sym} 620 900 0 0 {name=l33g lab=q_s}
C {lab_pin.sym} 660 930 0 0 {name=l33s lab=qp}
C {lab_pin.sym} 660 900 0 0 {name=l33b lab=vss}
C {asap7/pfet.sym} 800 900 0 0 {name=N34 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 870 0 0 {name=l34s lab=qp}
C {lab_pin.sym} 780 900 0 0 {name=l34g lab=q_n}
C {lab_pin.sym} 820 930 0 0 {name=l34d lab=su0}
C {lab_pin.sym} 820 900 0 0 {name=l34b lab=vdd}
C {asap7/nfet.sym} 960 900 0 0 {name=N35 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 870 0 0 {name=l35d lab=su0}
C {lab_pin.sym} 940 900 0 0 {name=l35g lab=q_n}
C {lab_pin.sym} 980 930 0 0 {name=l35s lab=ip_n}
C {lab_pin.sym} 980 900 0 0 {name=l35b lab=vss}
C {asap7/pfet.sym} 1120 900 0 0 {name=N36 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 870 0 0 {name=l36s lab=ip_n}
C {lab_pin.sym} 1100 900 0 0 {name=l36g lab=q_s}
C {lab_pin.sym} 1140 930 0 0 {name=l36d lab=su0}
C {lab_pin.sym} 1140 900 0 0 {name=l36b lab=vdd}
C {asap7/nfet.sym} 1280 900 0 0 {name=N37 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 870 0 0 {name=l37d lab=slow_n}
C {lab_pin.sym} 1260 900 0 0 {name=l37g lab=i_s}
C {lab_pin.sym} 1300 930 0 0 {name=l37s lab=su1}
C {lab_pin.sym} 1300 900 0 0 {name=l37b lab=vss}
C {asap7/pfet.sym} 1440 900 0 0 {name=N38 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 870 0 0 {name=l38s lab=su1}
C {lab_pin.sym} 1420 900 0 0 {name=l38g lab=i_n}
C {lab_pin.sym} 1460 930 0 0 {name=l38d lab=slow_n}
C {lab_pin.sym} 1460 900 0 0 {name=l38b lab=vdd}
C {asap7/nfet.sym} 1600 900 0 0 {name=N39 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 870 0 0 {name=l39d lab=slow_n}
C {lab_pin.sym} 1580 900 0 0 {name=l39g lab=i_n}
C {lab_pin.sym} 1620 930 0 0 {name=l39s lab=su0}
C {lab_pin.sym} 1620 900 0 0 {name=l39b lab=vss}
C {asap7/pfet.sym} 1760 900 0 0 {name=N40 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 870 0 0 {name=l40s lab=su0}
C {lab_pin.sym} 1740 900 0 0 {name=l40g lab=i_s}
C {lab_pin.sym} 1780 930 0 0 {name=l40d lab=slow_n}
C {lab_pin.sym} 1780 900 0 0 {name=l40b lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=N41 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l41d lab=fu1}
C {lab_pin.sym} -20 1200 0 0 {name=l41g lab=q_s}
C {lab_pin.sym} 20 1230 0 0 {name=l41s lab=qp}
C {lab_pin.sym} 20 1200 0 0 {name=l41b lab=vss}
C {asap7/pfet.sym} 160 1200 0 0 {name=N42 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 1170 0 0 {name=l42s lab=qp}
C {lab_pin.sym} 140 1200 0 0 {name=l42g lab=q_n}
C {lab_pin.sym} 180 1230 0 0 {name=l42d lab=fu1}
C {lab_pin.sym} 180 1200 0 0 {name=l42b lab=vdd}
C {asap7/nfet.sym} 320 1200 0 0 {name=N43 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1170 0 0 {name=l43d lab=fu1}
C {lab_pin.sym} 300 1200 0 0 {name=l43g lab=q_n}
C {lab_pin.sym} 340 1230 0 0 {name=l43s lab=ip}
C {lab_pin.sym} 340 1200 0 0 {name=l43b lab=vss}
C {asap7/pfet.sym} 480 1200 0 0 {name=N44 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 1170 0 0 {name=l44s lab=ip}
C {lab_pin.sym} 460 1200 0 0 {name=l44g lab=q_s}
C {lab_pin.sym} 500 1230 0 0 {name=l44d lab=fu1}
C {lab_pin.sym} 500 1200 0 0 {name=l44b lab=vdd}
C {asap7/nfet.sym} 640 1200 0 0 {name=N45 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1170 0 0 {name=l45d lab=fu0}
C {lab_pin.sym} 620 1200 0 0 {name=l45g lab=q_s}
C {lab_pin.sym} 660 1230 0 0 {name=l45s lab=ip_n}
C {lab_pin.sym} 660 1200 0 0 {name=l45b lab=vss}
C {asap7/pfet.sym} 800 1200 0 0 {name=N46 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1170 0 0 {name=l46s lab=ip_n}
C {lab_pin.sym} 780 1200 0 0 {name=l46g lab=q_n}
C {lab_pin.sym} 820 1230 0 0 {name=l46d lab=fu0}
C {lab_pin.sym} 820 1200 0 0 {name=l46b lab=vdd}
C {asap7/nfet.sym} 960 1200 0 0 {name=N47 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1170 0 0 {name=l47d lab=fu0}
C {lab_pin.sym} 940 1200 0 0 {name=l47g lab=q_n}
C {lab_pin.sym} 980 1230 0 0 {name=l47s lab=qp_n}
C {lab_pin.sym} 980 1200 0 0 {name=l47b lab=vss}
C {asap7/pfet.sym} 1120 1200 0 0 {name=N48 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 1170 0 0 {name=l48s lab=qp_n}
C {lab_pin.sym} 1100 1200 0 0 {name=l48g lab=q_s}
C {lab_pin.sym} 1140 1230 0 0 {name=l48d lab=fu0}
C {lab_pin.sym} 1140 1200 0 0 {name=l48b lab=vdd}
C {asap7/nfet.sym} 1280 1200 0 0 {name=N49 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l49d lab=fast_n}
C {lab_pin.sym} 1260 1200 0 0 {name=l49g lab=i_s}
C {lab_pin.sym} 1300 1230 0 0 {name=l49s lab=fu1}
C {lab_pin.sym} 1300 1200 0 0 {name=l49b lab=vss}
C {asap7/pfet.sym} 1440 1200 0 0 {name=N50 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 1170 0 0 {name=l50s lab=fu1}
C {lab_pin.sym} 1420 1200 0 0 {name=l50g lab=i_n}
C {lab_pin.sym} 1460 1230 0 0 {name=l50d lab=fast_n}
C {lab_pin.sym} 1460 1200 0 0 {name=l50b lab=vdd}
C {asap7/nfet.sym} 1600 1200 0 0 {name=N51 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l51d lab=fast_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l51g lab=i_n}
C {lab_pin.sym} 1620 1230 0 0 {name=l51s lab=fu0}
C {lab_pin.sym} 1620 1200 0 0 {name=l51b lab=vss}
C {asap7/pfet.sym} 1760 1200 0 0 {name=N52 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1170 0 0 {name=l52s lab=fu0}
C {lab_pin.sym} 1740 1200 0 0 {name=l52g lab=i_s}
C {lab_pin.sym} 1780 1230 0 0 {name=l52d lab=fast_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l52b lab=vdd}
C {asap7/pfet.sym} 0 1500 0 0 {name=N53 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l53s lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l53g lab=slow_n}
C {lab_pin.sym} 20 1530 0 0 {name=l53d lab=ta}
C {lab_pin.sym} 20 1500 0 0 {name=l53b lab=vdd}
C {asap7/pfet.sym} 160 1500 0 0 {name=N54 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 1470 0 0 {name=l54s lab=ta}
C {lab_pin.sym} 140 1500 0 0 {name=l54g lab=fast_n}
C {lab_pin.sym} 180 1530 0 0 {name=l54d lab=trig}
C {lab_pin.sym} 180 1500 0 0 {name=l54b lab=vdd}
C {asap7/pfet.sym} 320 1500 0 0 {name=N55 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1470 0 0 {name=l55s lab=vdd}
C {lab_pin.sym} 300 1500 0 0 {name=l55g lab=c2}
C {lab_pin.sym} 340 1530 0 0 {name=l55d lab=tb}
C {lab_pin.sym} 340 1500 0 0 {name=l55b lab=vdd}
C {asap7/pfet.sym} 480 1500 0 0 {name=N56 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 1470 0 0 {name=l56s lab=tb}
C {lab_pin.sym} 460 1500 0 0 {name=l56g lab=c1}
C {lab_pin.sym} 500 1530 0 0 {name=l56d lab=trig}
C {lab_pin.sym} 500 1500 0 0 {name=l56b lab=vdd}
C {asap7/nfet.sym} 640 1500 0 0 {name=N57 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1470 0 0 {name=l57d lab=trig}
C {lab_pin.sym} 620 1500 0 0 {name=l57g lab=slow_n}
C {lab_pin.sym} 660 1530 0 0 {name=l57s lab=tc}
C {lab_pin.sym} 660 1500 0 0 {name=l57b lab=vss}
C {asap7/nfet.sym} 800 1500 0 0 {name=N58 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1470 0 0 {name=l58d lab=trig}
C {lab_pin.sym} 780 1500 0 0 {name=l58g lab=fast_n}
C {lab_pin.sym} 820 1530 0 0 {name=l58s lab=tc}
C {lab_pin.sym} 820 1500 0 0 {name=l58b lab=vss}
C {asap7/nfet.sym} 960 1500 0 0 {name=N59 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1470 0 0 {name=l59d lab=tc}
C {lab_pin.sym} 940 1500 0 0 {name=l59g lab=c2}
C {lab_pin.sym} 980 1530 0 0 {name=l59s lab=vss}
C {lab_pin.sym} 980 1500 0 0 {name=l59b lab=vss}
C {asap7/nfet.sym} 1120 1500 0 0 {name=N60 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 1470 0 0 {name=l60d lab=tc}
C {lab_pin.sym} 1100 1500 0 0 {name=l60g lab=c1}
C {lab_pin.sym} 1140 1530 0 0 {name=l60s lab=vss}
C {lab_pin.sym} 1140 1500 0 0 {name=l60b lab=vss}
C {asap7/pfet.sym} 0 1800 0 0 {name=N61 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l61s lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l61g lab=w0}
C {lab_pin.sym} 20 1830 0 0 {name=l61d lab=w0a}
C {lab_pin.sym} 20 1800 0 0 {name=l61b lab=vdd}
C {asap7/pfet.sym} 160 1800 0 0 {name=N62 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 1770 0 0 {name=l62s lab=w0a}
C {lab_pin.sym} 140 1800 0 0 {name=l62g lab=refb}
C {lab_pin.sym} 180 1830 0 0 {name=l62d lab=w0x}
C {lab_pin.sym} 180 1800 0 0 {name=l62b lab=vdd}
C {asap7/nfet.sym} 320 1800 0 0 {name=N63 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1770 0 0 {name=l63d lab=w0x}
C {lab_pin.sym} 300 1800 0 0 {name=l63g lab=w0}
C {lab_pin.sym} 340 1830 0 0 {name=l63s lab=vss}
C {lab_pin.sym} 340 1800 0 0 {name=l63b lab=vss}
C {asap7/pfet.sym} 480 1800 0 0 {name=N64 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 1770 0 0 {name=l64s lab=vdd}
C {lab_pin.sym} 460 1800 0 0 {name=l64g lab=refb}
C {lab_pin.sym} 500 1830 0 0 {name=l64d lab=w0y}
C {lab_pin.sym} 500 1800 0 0 {name=l64b lab=vdd}
C {asap7/nfet.sym} 640 1800 0 0 {name=N65 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1770 0 0 {name=l65d lab=w0y}
C {lab_pin.sym} 620 1800 0 0 {name=l65g lab=w0x}
C {lab_pin.sym} 660 1830 0 0 {name=l65s lab=w0b}
C {lab_pin.sym} 660 1800 0 0 {name=l65b lab=vss}
C {asap7/nfet.sym} 800 1800 0 0 {name=N66 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1770 0 0 {name=l66d lab=w0b}
C {lab_pin.sym} 780 1800 0 0 {name=l66g lab=refb}
C {lab_pin.sym} 820 1830 0 0 {name=l66s lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l66b lab=vss}
C {asap7/pfet.sym} 960 1800 0 0 {name=N67 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1770 0 0 {name=l67s lab=vdd}
C {lab_pin.sym} 940 1800 0 0 {name=l67g lab=w0y}
C {lab_pin.sym} 980 1830 0 0 {name=l67d lab=w0}
C {lab_pin.sym} 980 1800 0 0 {name=l67b lab=vdd}
C {asap7/nfet.sym} 1120 1800 0 0 {name=N68 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 1770 0 0 {name=l68d lab=w0}
C {lab_pin.sym} 1100 1800 0 0 {name=l68g lab=refb}
C {lab_pin.sym} 1140 1830 0 0 {name=l68s lab=w0c}
C {lab_pin.sym} 1140 1800 0 0 {name=l68b lab=vss}
C {asap7/nfet.sym} 1280 1800 0 0 {name=N69 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l69d lab=w0c}
C {lab_pin.sym} 1260 1800 0 0 {name=l69g lab=w0y}
C {lab_pin.sym} 1300 1830 0 0 {name=l69s lab=vss}
C {lab_pin.sym} 1300 1800 0 0 {name=l69b lab=vss}
C {asap7/pfet.sym} 1440 1800 0 0 {name=N70 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 1770 0 0 {name=l70s lab=vdd}
C {lab_pin.sym} 1420 1800 0 0 {name=l70g lab=w1}
C {lab_pin.sym} 1460 1830 0 0 {name=l70d lab=w1a}
C {lab_pin.sym} 1460 1800 0 0 {name=l70b lab=vdd}
C {asap7/pfet.sym} 1600 1800 0 0 {name=N71 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l71s lab=w1a}
C {lab_pin.sym} 1580 1800 0 0 {name=l71g lab=w0}
C {lab_pin.sym} 1620 1830 0 0 {name=l71d lab=w1x}
C {lab_pin.sym} 1620 1800 0 0 {name=l71b lab=vdd}
C {asap7/nfet.sym} 1760 1800 0 0 {name=N72 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1770 0 0 {name=l72d lab=w1x}
C {lab_pin.sym} 1740 1800 0 0 {name=l72g lab=w1}
C {lab_pin.sym} 1780 1830 0 0 {name=l72s lab=vss}
C {lab_pin.sym} 1780 1800 0 0 {name=l72b lab=vss}
C {asap7/pfet.sym} 1920 1800 0 0 {name=N73 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 1770 0 0 {name=l73s lab=vdd}
C {lab_pin.sym} 1900 1800 0 0 {name=l73g lab=w0}
C {lab_pin.sym} 1940 1830 0 0 {name=l73d lab=w1y}
C {lab_pin.sym} 1940 1800 0 0 {name=l73b lab=vdd}
C {asap7/nfet.sym} 2080 1800 0 0 {name=N74 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l74d lab=w1y}
C {lab_pin.sym} 2060 1800 0 0 {name=l74g lab=w1x}
C {lab_pin.sym} 2100 1830 0 0 {name=l74s lab=w1b}
C {lab_pin.sym} 2100 1800 0 0 {name=l74b lab=vss}
C {asap7/nfet.sym} 2240 1800 0 0 {name=N75 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1770 0 0 {name=l75d lab=w1b}
C {lab_pin.sym} 2220 1800 0 0 {name=l75g lab=w0}
C {lab_pin.sym} 2260 1830 0 0 {name=l75s lab=vss}
C {lab_pin.sym} 2260 1800 0 0 {name=l75b lab=vss}
C {asap7/pfet.sym} 2400 1800 0 0 {name=N76 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1770 0 0 {name=l76s lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l76g lab=w1y}
C {lab_pin.sym} 2420 1830 0 0 {name=l76d lab=w1}
C {lab_pin.sym} 2420 1800 0 0 {name=l76b lab=vdd}
C {asap7/nfet.sym} 0 2100 0 0 {name=N77 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l77d lab=w1}
C {lab_pin.sym} -20 2100 0 0 {name=l77g lab=w0}
C {lab_pin.sym} 20 2130 0 0 {name=l77s lab=w1c}
C {lab_pin.sym} 20 2100 0 0 {name=l77b lab=vss}
C {asap7/nfet.sym} 160 2100 0 0 {name=N78 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 2070 0 0 {name=l78d lab=w1c}
C {lab_pin.sym} 140 2100 0 0 {name=l78g lab=w1y}
C {lab_pin.sym} 180 2130 0 0 {name=l78s lab=vss}
C {lab_pin.sym} 180 2100 0 0 {name=l78b lab=vss}
C {asap7/pfet.sym} 320 2100 0 0 {name=N79 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 2070 0 0 {name=l79s lab=vdd}
C {lab_pin.sym} 300 2100 0 0 {name=l79g lab=w2}
C {lab_pin.sym} 340 2130 0 0 {name=l79d lab=w2a}
C {lab_pin.sym} 340 2100 0 0 {name=l79b lab=vdd}
C {asap7/pfet.sym} 480 2100 0 0 {name=N80 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 2070 0 0 {name=l80s lab=w2a}
C {lab_pin.sym} 460 2100 0 0 {name=l80g lab=w1}
C {lab_pin.sym} 500 2130 0 0 {name=l80d lab=w2x}
C {lab_pin.sym} 500 2100 0 0 {name=l80b lab=vdd}
C {asap7/nfet.sym} 640 2100 0 0 {name=N81 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 2070 0 0 {name=l81d lab=w2x}
C {lab_pin.sym} 620 2100 0 0 {name=l81g lab=w2}
C {lab_pin.sym} 660 2130 0 0 {name=l81s lab=vss}
C {lab_pin.sym} 660 2100 0 0 {name=l81b lab=vss}
C {asap7/pfet.sym} 800 2100 0 0 {name=N82 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2070 0 0 {name=l82s lab=vdd}
C {lab_pin.sym} 780 2100 0 0 {name=l82g lab=w1}
C {lab_pin.sym} 820 2130 0 0 {name=l82d lab=w2y}
C {lab_pin.sym} 820 2100 0 0 {name=l82b lab=vdd}
C {asap7/nfet.sym} 960 2100 0 0 {name=N83 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 2070 0 0 {name=l83d lab=w2y}
C {lab_pin.sym} 940 2100 0 0 {name=l83g lab=w2x}
C {lab_pin.sym} 980 2130 0 0 {name=l83s lab=w2b}
C {lab_pin.sym} 980 2100 0 0 {name=l83b lab=vss}
C {asap7/nfet.sym} 1120 2100 0 0 {name=N84 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 2070 0 0 {name=l84d lab=w2b}
C {lab_pin.sym} 1100 2100 0 0 {name=l84g lab=w1}
C {lab_pin.sym} 1140 2130 0 0 {name=l84s lab=vss}
C {lab_pin.sym} 1140 2100 0 0 {name=l84b lab=vss}
C {asap7/pfet.sym} 1280 2100 0 0 {name=N85 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 2070 0 0 {name=l85s lab=vdd}
C {lab_pin.sym} 1260 2100 0 0 {name=l85g lab=w2y}
C {lab_pin.sym} 1300 2130 0 0 {name=l85d lab=w2}
C {lab_pin.sym} 1300 2100 0 0 {name=l85b lab=vdd}
C {asap7/nfet.sym} 1440 2100 0 0 {name=N86 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 2070 0 0 {name=l86d lab=w2}
C {lab_pin.sym} 1420 2100 0 0 {name=l86g lab=w1}
C {lab_pin.sym} 1460 2130 0 0 {name=l86s lab=w2c}
C {lab_pin.sym} 1460 2100 0 0 {name=l86b lab=vss}
C {asap7/nfet.sym} 1600 2100 0 0 {name=N87 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 2070 0 0 {name=l87d lab=w2c}
C {lab_pin.sym} 1580 2100 0 0 {name=l87g lab=w2y}
C {lab_pin.sym} 1620 2130 0 0 {name=l87s lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l87b lab=vss}
C {asap7/pfet.sym} 0 2400 0 0 {name=N88 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l88s lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l88g lab=h1_n}
C {lab_pin.sym} 20 2430 0 0 {name=l88d lab=h1a}
C {lab_pin.sym} 20 2400 0 0 {name=l88b lab=vdd}
C {asap7/pfet.sym} 160 2400 0 0 {name=N89 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 2370 0 0 {name=l89s lab=h1a}
C {lab_pin.sym} 140 2400 0 0 {name=l89g lab=h2_n}
C {lab_pin.sym} 180 2430 0 0 {name=l89d lab=h1p}
C {lab_pin.sym} 180 2400 0 0 {name=l89b lab=vdd}
C {asap7/pfet.sym} 320 2400 0 0 {name=N90 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 2370 0 0 {name=l90s lab=h1p}
C {lab_pin.sym} 300 2400 0 0 {name=l90g lab=w0}
C {lab_pin.sym} 340 2430 0 0 {name=l90d lab=h1x}
C {lab_pin.sym} 340 2400 0 0 {name=l90b lab=vdd}
C {asap7/nfet.sym} 480 2400 0 0 {name=N91 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 2370 0 0 {name=l91d lab=h1x}
C {lab_pin.sym} 460 2400 0 0 {name=l91g lab=h1_n}
C {lab_pin.sym} 500 2430 0 0 {name=l91s lab=vss}
C {lab_pin.sym} 500 2400 0 0 {name=l91b lab=vss}
C {asap7/nfet.sym} 640 2400 0 0 {name=N92 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 2370 0 0 {name=l92d lab=h1x}
C {lab_pin.sym} 620 2400 0 0 {name=l92g lab=h2_n}
C {lab_pin.sym} 660 2430 0 0 {name=l92s lab=vss}
C {lab_pin.sym} 660 2400 0 0 {name=l92b lab=vss}
C {asap7/pfet.sym} 800 2400 0 0 {name=N93 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2370 0 0 {name=l93s lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l93g lab=trig}
C {lab_pin.sym} 820 2430 0 0 {name=l93d lab=h1s}
C {lab_pin.sym} 820 2400 0 0 {name=l93b lab=vdd}
C {asap7/pfet.sym} 960 2400 0 0 {name=N94 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 2370 0 0 {name=l94s lab=h1s}
C {lab_pin.sym} 940 2400 0 0 {name=l94g lab=w0}
C {lab_pin.sym} 980 2430 0 0 {name=l94d lab=h1y}
C {lab_pin.sym} 980 2400 0 0 {name=l94b lab=vdd}
C {asap7/nfet.sym} 1120 2400 0 0 {name=N95 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 2370 0 0 {name=l95d lab=h1y}
C {lab_pin.sym} 1100 2400 0 0 {name=l95g lab=h1x}
C {lab_pin.sym} 1140 2430 0 0 {name=l95s lab=h1b}
C {lab_pin.sym} 1140 2400 0 0 {name=l95b lab=vss}
C {asap7/nfet.sym} 1280 2400 0 0 {name=N96 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 2370 0 0 {name=l96d lab=h1b}
C {lab_pin.sym} 1260 2400 0 0 {name=l96g lab=w0}
C {lab_pin.sym} 1300 2430 0 0 {name=l96s lab=vss}
C {lab_pin.sym} 1300 2400 0 0 {name=l96b lab=vss}
C {asap7/nfet.sym} 1440 2400 0 0 {name=N97 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 2370 0 0 {name=l97d lab=h1y}
C {lab_pin.sym} 1420 2400 0 0 {name=l97g lab=trig}
C {lab_pin.sym} 1460 2430 0 0 {name=l97s lab=vss}
C {lab_pin.sym} 1460 2400 0 0 {name=l97b lab=vss}
C {asap7/pfet.sym} 1600 2400 0 0 {name=N98 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 2370 0 0 {name=l98s lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l98g lab=h1y}
C {lab_pin.sym} 1620 2430 0 0 {name=l98d lab=h1}
C {lab_pin.sym} 1620 2400 0 0 {name=l98b lab=vdd}
C {asap7/nfet.sym} 1760 2400 0 0 {name=N99 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 2370 0 0 {name=l99d lab=h1}
C {lab_pin.sym} 1740 2400 0 0 {name=l99g lab=w0}
C {lab_pin.sym} 1780 2430 0 0 {name=l99s lab=h1c}
C {lab_pin.sym} 1780 2400 0 0 {name=l99b lab=vss}
C {asap7/nfet.sym} 1920 2400 0 0 {name=N100 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 2370 0 0 {name=l100d lab=h1c}
C {lab_pin.sym} 1900 2400 0 0 {name=l100g lab=h1y}
C {lab_pin.sym} 1940 2430 0 0 {name=l100s lab=vss}
C {lab_pin.sym} 1940 2400 0 0 {name=l100b lab=vss}
C {asap7/pfet.sym} 2080 2400 0 0 {name=N101 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l101s lab=vdd}
C {lab_pin.sym} 2060 2400 0 0 {name=l101g lab=h1}
C {lab_pin.sym} 2100 2430 0 0 {name=l101d lab=h2a}
C {lab_pin.sym} 2100 2400 0 0 {name=l101b lab=vdd}
C {asap7/pfet.sym} 2240 2400 0 0 {name=N102 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 2370 0 0 {name=l102s lab=h2a}
C {lab_pin.sym} 2220 2400 0 0 {name=l102g lab=w0}
C {lab_pin.sym} 2260 2430 0 0 {name=l102d lab=h2x}
C {lab_pin.sym} 2260 2400 0 0 {name=l102b lab=vdd}
C {asap7/nfet.sym} 2400 2400 0 0 {name=N103 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 2370 0 0 {name=l103d lab=h2x}
C {lab_pin.sym} 2380 2400 0 0 {name=l103g lab=h1}
C {lab_pin.sym} 2420 2430 0 0 {name=l103s lab=vss}
C {lab_pin.sym} 2420 2400 0 0 {name=l103b lab=vss}
C {asap7/pfet.sym} 0 2700 0 0 {name=N104 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l104s lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l104g lab=trig}
C {lab_pin.sym} 20 2730 0 0 {name=l104d lab=h2s}
C {lab_pin.sym} 20 2700 0 0 {name=l104b lab=vdd}
C {asap7/pfet.sym} 160 2700 0 0 {name=N105 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 2670 0 0 {name=l105s lab=h2s}
C {lab_pin.sym} 140 2700 0 0 {name=l105g lab=w0}
C {lab_pin.sym} 180 2730 0 0 {name=l105d lab=h2y}
C {lab_pin.sym} 180 2700 0 0 {name=l105b lab=vdd}
C {asap7/nfet.sym} 320 2700 0 0 {name=N106 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 2670 0 0 {name=l106d lab=h2y}
C {lab_pin.sym} 300 2700 0 0 {name=l106g lab=h2x}
C {lab_pin.sym} 340 2730 0 0 {name=l106s lab=h2b}
C {lab_pin.sym} 340 2700 0 0 {name=l106b lab=vss}
C {asap7/nfet.sym} 480 2700 0 0 {name=N107 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 2670 0 0 {name=l107d lab=h2b}
C {lab_pin.sym} 460 2700 0 0 {name=l107g lab=w0}
C {lab_pin.sym} 500 2730 0 0 {name=l107s lab=vss}
C {lab_pin.sym} 500 2700 0 0 {name=l107b lab=vss}
C {asap7/nfet.sym} 640 2700 0 0 {name=N108 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 2670 0 0 {name=l108d lab=h2y}
C {lab_pin.sym} 620 2700 0 0 {name=l108g lab=trig}
C {lab_pin.sym} 660 2730 0 0 {name=l108s lab=vss}
C {lab_pin.sym} 660 2700 0 0 {name=l108b lab=vss}
C {asap7/pfet.sym} 800 2700 0 0 {name=N109 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2670 0 0 {name=l109s lab=vdd}
C {lab_pin.sym} 780 2700 0 0 {name=l109g lab=h2y}
C {lab_pin.sym} 820 2730 0 0 {name=l109d lab=h2}
C {lab_pin.sym} 820 2700 0 0 {name=l109b lab=vdd}
C {asap7/nfet.sym} 960 2700 0 0 {name=N110 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 2670 0 0 {name=l110d lab=h2}
C {lab_pin.sym} 940 2700 0 0 {name=l110g lab=w0}
C {lab_pin.sym} 980 2730 0 0 {name=l110s lab=h2c}
C {lab_pin.sym} 980 2700 0 0 {name=l110b lab=vss}
C {asap7/nfet.sym} 1120 2700 0 0 {name=N111 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 2670 0 0 {name=l111d lab=h2c}
C {lab_pin.sym} 1100 2700 0 0 {name=l111g lab=h2y}
C {lab_pin.sym} 1140 2730 0 0 {name=l111s lab=vss}
C {lab_pin.sym} 1140 2700 0 0 {name=l111b lab=vss}
C {asap7/pfet.sym} 1280 2700 0 0 {name=N112 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 2670 0 0 {name=l112s lab=vdd}
C {lab_pin.sym} 1260 2700 0 0 {name=l112g lab=h1}
C {lab_pin.sym} 1300 2730 0 0 {name=l112d lab=h1_n}
C {lab_pin.sym} 1300 2700 0 0 {name=l112b lab=vdd}
C {asap7/nfet.sym} 1440 2700 0 0 {name=N113 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 2670 0 0 {name=l113d lab=h1_n}
C {lab_pin.sym} 1420 2700 0 0 {name=l113g lab=h1}
C {lab_pin.sym} 1460 2730 0 0 {name=l113s lab=vss}
C {lab_pin.sym} 1460 2700 0 0 {name=l113b lab=vss}
C {asap7/pfet.sym} 1600 2700 0 0 {name=N114 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 2670 0 0 {name=l114s lab=vdd}
C {lab_pin.sym} 1580 2700 0 0 {name=l114g lab=h2}
C {lab_pin.sym} 1620 2730 0 0 {name=l114d lab=h2_n}
C {lab_pin.sym} 1620 2700 0 0 {name=l114b lab=vdd}
C {asap7/nfet.sym} 1760 2700 0 0 {name=N115 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 2670 0 0 {name=l115d lab=h2_n}
C {lab_pin.sym} 1740 2700 0 0 {name=l115g lab=h2}
C {lab_pin.sym} 1780 2730 0 0 {name=l115s lab=vss}
C {lab_pin.sym} 1780 2700 0 0 {name=l115b lab=vss}
C {asap7/pfet.sym} 0 3000 0 0 {name=N116 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l116s lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l116g lab=slow_n}
C {lab_pin.sym} 20 3030 0 0 {name=l116d lab=upa}
C {lab_pin.sym} 20 3000 0 0 {name=l116b lab=vdd}
C {asap7/pfet.sym} 160 3000 0 0 {name=N117 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 2970 0 0 {name=l117s lab=vdd}
C {lab_pin.sym} 140 3000 0 0 {name=l117g lab=h1_n}
C {lab_pin.sym} 180 3030 0 0 {name=l117d lab=upa}
C {lab_pin.sym} 180 3000 0 0 {name=l117b lab=vdd}
C {asap7/pfet.sym} 320 3000 0 0 {name=N118 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 2970 0 0 {name=l118s lab=vdd}
C {lab_pin.sym} 300 3000 0 0 {name=l118g lab=h2}
C {lab_pin.sym} 340 3030 0 0 {name=l118d lab=upa}
C {lab_pin.sym} 340 3000 0 0 {name=l118b lab=vdd}
C {asap7/pfet.sym} 480 3000 0 0 {name=N119 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 2970 0 0 {name=l119s lab=upa}
C {lab_pin.sym} 460 3000 0 0 {name=l119g lab=refb}
C {lab_pin.sym} 500 3030 0 0 {name=l119d lab=upx}
C {lab_pin.sym} 500 3000 0 0 {name=l119b lab=vdd}
C {asap7/nfet.sym} 640 3000 0 0 {name=N120 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 2970 0 0 {name=l120d lab=upx}
C {lab_pin.sym} 620 3000 0 0 {name=l120g lab=slow_n}
C {lab_pin.sym} 660 3030 0 0 {name=l120s lab=upm}
C {lab_pin.sym} 660 3000 0 0 {name=l120b lab=vss}
C {asap7/nfet.sym} 800 3000 0 0 {name=N121 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2970 0 0 {name=l121d lab=upm}
C {lab_pin.sym} 780 3000 0 0 {name=l121g lab=h1_n}
C {lab_pin.sym} 820 3030 0 0 {name=l121s lab=upn}
C {lab_pin.sym} 820 3000 0 0 {name=l121b lab=vss}
C {asap7/nfet.sym} 960 3000 0 0 {name=N122 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 2970 0 0 {name=l122d lab=upn}
C {lab_pin.sym} 940 3000 0 0 {name=l122g lab=h2}
C {lab_pin.sym} 980 3030 0 0 {name=l122s lab=vss}
C {lab_pin.sym} 980 3000 0 0 {name=l122b lab=vss}
C {asap7/pfet.sym} 1120 3000 0 0 {name=N123 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 2970 0 0 {name=l123s lab=vdd}
C {lab_pin.sym} 1100 3000 0 0 {name=l123g lab=refb}
C {lab_pin.sym} 1140 3030 0 0 {name=l123d lab=upy}
C {lab_pin.sym} 1140 3000 0 0 {name=l123b lab=vdd}
C {asap7/nfet.sym} 1280 3000 0 0 {name=N124 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l124d lab=upy}
C {lab_pin.sym} 1260 3000 0 0 {name=l124g lab=upx}
C {lab_pin.sym} 1300 3030 0 0 {name=l124s lab=upb}
C {lab_pin.sym} 1300 3000 0 0 {name=l124b lab=vss}
C {asap7/nfet.sym} 1440 3000 0 0 {name=N125 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 2970 0 0 {name=l125d lab=upb}
C {lab_pin.sym} 1420 3000 0 0 {name=l125g lab=refb}
C {lab_pin.sym} 1460 3030 0 0 {name=l125s lab=vss}
C {lab_pin.sym} 1460 3000 0 0 {name=l125b lab=vss}
C {asap7/pfet.sym} 1600 3000 0 0 {name=N126 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 2970 0 0 {name=l126s lab=vdd}
C {lab_pin.sym} 1580 3000 0 0 {name=l126g lab=upy}
C {lab_pin.sym} 1620 3030 0 0 {name=l126d lab=qfd_up}
C {lab_pin.sym} 1620 3000 0 0 {name=l126b lab=vdd}
C {asap7/nfet.sym} 1760 3000 0 0 {name=N127 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 2970 0 0 {name=l127d lab=qfd_up}
C {lab_pin.sym} 1740 3000 0 0 {name=l127g lab=refb}
C {lab_pin.sym} 1780 3030 0 0 {name=l127s lab=upc}
C {lab_pin.sym} 1780 3000 0 0 {name=l127b lab=vss}
C {asap7/nfet.sym} 1920 3000 0 0 {name=N128 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 2970 0 0 {name=l128d lab=upc}
C {lab_pin.sym} 1900 3000 0 0 {name=l128g lab=upy}
C {lab_pin.sym} 1940 3030 0 0 {name=l128s lab=vss}
C {lab_pin.sym} 1940 3000 0 0 {name=l128b lab=vss}
C {asap7/pfet.sym} 0 3300 0 0 {name=N129 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3270 0 0 {name=l129s lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l129g lab=fast_n}
C {lab_pin.sym} 20 3330 0 0 {name=l129d lab=dna}
C {lab_pin.sym} 20 3300 0 0 {name=l129b lab=vdd}
C {asap7/pfet.sym} 160 3300 0 0 {name=N130 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 3270 0 0 {name=l130s lab=dna}
C {lab_pin.sym} 140 3300 0 0 {name=l130g lab=h1}
C {lab_pin.sym} 180 3330 0 0 {name=l130d lab=dnm}
C {lab_pin.sym} 180 3300 0 0 {name=l130b lab=vdd}
C {asap7/pfet.sym} 320 3300 0 0 {name=N131 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 3270 0 0 {name=l131s lab=dnm}
C {lab_pin.sym} 300 3300 0 0 {name=l131g lab=h2_n}
C {lab_pin.sym} 340 3330 0 0 {name=l131d lab=dnn}
C {lab_pin.sym} 340 3300 0 0 {name=l131b lab=vdd}
C {asap7/pfet.sym} 480 3300 0 0 {name=N132 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 3270 0 0 {name=l132s lab=dnn}
C {lab_pin.sym} 460 3300 0 0 {name=l132g lab=refb}
C {lab_pin.sym} 500 3330 0 0 {name=l132d lab=dnx}
C {lab_pin.sym} 500 3300 0 0 {name=l132b lab=vdd}
C {asap7/nfet.sym} 640 3300 0 0 {name=N133 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 3270 0 0 {name=l133d lab=dnx}
C {lab_pin.sym} 620 3300 0 0 {name=l133g lab=fast_n}
C {lab_pin.sym} 660 3330 0 0 {name=l133s lab=vss}
C {lab_pin.sym} 660 3300 0 0 {name=l133b lab=vss}
C {asap7/nfet.sym} 800 3300 0 0 {name=N134 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 3270 0 0 {name=l134d lab=dnx}
C {lab_pin.sym} 780 3300 0 0 {name=l134g lab=h1}
C {lab_pin.sym} 820 3330 0 0 {name=l134s lab=vss}
C {lab_pin.sym} 820 3300 0 0 {name=l134b lab=vss}
C {asap7/nfet.sym} 960 3300 0 0 {name=N135 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 3270 0 0 {name=l135d lab=dnx}
C {lab_pin.sym} 940 3300 0 0 {name=l135g lab=h2_n}
C {lab_pin.sym} 980 3330 0 0 {name=l135s lab=vss}
C {lab_pin.sym} 980 3300 0 0 {name=l135b lab=vss}
C {asap7/pfet.sym} 1120 3300 0 0 {name=N136 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 3270 0 0 {name=l136s lab=vdd}
C {lab_pin.sym} 1100 3300 0 0 {name=l136g lab=refb}
C {lab_pin.sym} 1140 3330 0 0 {name=l136d lab=dny}
C {lab_pin.sym} 1140 3300 0 0 {name=l136b lab=vdd}
C {asap7/nfet.sym} 1280 3300 0 0 {name=N137 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 3270 0 0 {name=l137d lab=dny}
C {lab_pin.sym} 1260 3300 0 0 {name=l137g lab=dnx}
C {lab_pin.sym} 1300 3330 0 0 {name=l137s lab=dnb}
C {lab_pin.sym} 1300 3300 0 0 {name=l137b lab=vss}
C {asap7/nfet.sym} 1440 3300 0 0 {name=N138 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 3270 0 0 {name=l138d lab=dnb}
C {lab_pin.sym} 1420 3300 0 0 {name=l138g lab=refb}
C {lab_pin.sym} 1460 3330 0 0 {name=l138s lab=vss}
C {lab_pin.sym} 1460 3300 0 0 {name=l138b lab=vss}
C {asap7/pfet.sym} 1600 3300 0 0 {name=N139 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 3270 0 0 {name=l139s lab=vdd}
C {lab_pin.sym} 1580 3300 0 0 {name=l139g lab=dny}
C {lab_pin.sym} 1620 3330 0 0 {name=l139d lab=qfd_dn}
C {lab_pin.sym} 1620 3300 0 0 {name=l139b lab=vdd}
C {asap7/nfet.sym} 1760 3300 0 0 {name=N140 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 3270 0 0 {name=l140d lab=qfd_dn}
C {lab_pin.sym} 1740 3300 0 0 {name=l140g lab=refb}
C {lab_pin.sym} 1780 3330 0 0 {name=l140s lab=dnc}
C {lab_pin.sym} 1780 3300 0 0 {name=l140b lab=vss}
C {asap7/nfet.sym} 1920 3300 0 0 {name=N141 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 3270 0 0 {name=l141d lab=dnc}
C {lab_pin.sym} 1900 3300 0 0 {name=l141g lab=dny}
C {lab_pin.sym} 1940 3330 0 0 {name=l141s lab=vss}
C {lab_pin.sym} 1940 3300 0 0 {name=l141b lab=vss}
C {asap7/pfet.sym} 0 3600 0 0 {name=N142 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l142s lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l142g lab=c0}
C {lab_pin.sym} 20 3630 0 0 {name=l142d lab=c0a}
C {lab_pin.sym} 20 3600 0 0 {name=l142b lab=vdd}
C {asap7/pfet.sym} 160 3600 0 0 {name=N143 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 3570 0 0 {name=l143s lab=c0a}
C {lab_pin.sym} 140 3600 0 0 {name=l143g lab=i}
C {lab_pin.sym} 180 3630 0 0 {name=l143d lab=c0x}
C {lab_pin.sym} 180 3600 0 0 {name=l143b lab=vdd}
C {asap7/nfet.sym} 320 3600 0 0 {name=N144 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 3570 0 0 {name=l144d lab=c0x}
C {lab_pin.sym} 300 3600 0 0 {name=l144g lab=c0}
C {lab_pin.sym} 340 3630 0 0 {name=l144s lab=vss}
C {lab_pin.sym} 340 3600 0 0 {name=l144b lab=vss}
C {asap7/pfet.sym} 480 3600 0 0 {name=N145 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 3570 0 0 {name=l145s lab=vdd}
C {lab_pin.sym} 460 3600 0 0 {name=l145g lab=w2}
C {lab_pin.sym} 500 3630 0 0 {name=l145d lab=c0s}
C {lab_pin.sym} 500 3600 0 0 {name=l145b lab=vdd}
C {asap7/pfet.sym} 640 3600 0 0 {name=N146 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 3570 0 0 {name=l146s lab=c0s}
C {lab_pin.sym} 620 3600 0 0 {name=l146g lab=i}
C {lab_pin.sym} 660 3630 0 0 {name=l146d lab=c0y}
C {lab_pin.sym} 660 3600 0 0 {name=l146b lab=vdd}
C {asap7/nfet.sym} 800 3600 0 0 {name=N147 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 3570 0 0 {name=l147d lab=c0y}
C {lab_pin.sym} 780 3600 0 0 {name=l147g lab=c0x}
C {lab_pin.sym} 820 3630 0 0 {name=l147s lab=c0b}
C {lab_pin.sym} 820 3600 0 0 {name=l147b lab=vss}
C {asap7/nfet.sym} 960 3600 0 0 {name=N148 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 3570 0 0 {name=l148d lab=c0b}
C {lab_pin.sym} 940 3600 0 0 {name=l148g lab=i}
C {lab_pin.sym} 980 3630 0 0 {name=l148s lab=vss}
C {lab_pin.sym} 980 3600 0 0 {name=l148b lab=vss}
C {asap7/nfet.sym} 1120 3600 0 0 {name=N149 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 3570 0 0 {name=l149d lab=c0y}
C {lab_pin.sym} 1100 3600 0 0 {name=l149g lab=w2}
C {lab_pin.sym} 1140 3630 0 0 {name=l149s lab=vss}
C {lab_pin.sym} 1140 3600 0 0 {name=l149b lab=vss}
C {asap7/pfet.sym} 1280 3600 0 0 {name=N150 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 3570 0 0 {name=l150s lab=vdd}
C {lab_pin.sym} 1260 3600 0 0 {name=l150g lab=c0y}
C {lab_pin.sym} 1300 3630 0 0 {name=l150d lab=c0}
C {lab_pin.sym} 1300 3600 0 0 {name=l150b lab=vdd}
C {asap7/nfet.sym} 1440 3600 0 0 {name=N151 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 3570 0 0 {name=l151d lab=c0}
C {lab_pin.sym} 1420 3600 0 0 {name=l151g lab=i}
C {lab_pin.sym} 1460 3630 0 0 {name=l151s lab=c0c}
C {lab_pin.sym} 1460 3600 0 0 {name=l151b lab=vss}
C {asap7/nfet.sym} 1600 3600 0 0 {name=N152 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 3570 0 0 {name=l152d lab=c0c}
C {lab_pin.sym} 1580 3600 0 0 {name=l152g lab=c0y}
C {lab_pin.sym} 1620 3630 0 0 {name=l152s lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l152b lab=vss}
C {asap7/pfet.sym} 1760 3600 0 0 {name=N153 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 3570 0 0 {name=l153s lab=vdd}
C {lab_pin.sym} 1740 3600 0 0 {name=l153g lab=c1}
C {lab_pin.sym} 1780 3630 0 0 {name=l153d lab=c1a}
C {lab_pin.sym} 1780 3600 0 0 {name=l153b lab=vdd}
C {asap7/pfet.sym} 1920 3600 0 0 {name=N154 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 3570 0 0 {name=l154s lab=c1a}
C {lab_pin.sym} 1900 3600 0 0 {name=l154g lab=c0}
C {lab_pin.sym} 1940 3630 0 0 {name=l154d lab=c1x}
C {lab_pin.sym} 1940 3600 0 0 {name=l154b lab=vdd}
C {asap7/nfet.sym} 2080 3600 0 0 {name=N155 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2100 3570 0 0 {name=l155d lab=c1x}
C {lab_pin.sym} 2060 3600 0 0 {name=l155g lab=c1}
C {lab_pin.sym} 2100 3630 0 0 {name=l155s lab=vss}
C {lab_pin.sym} 2100 3600 0 0 {name=l155b lab=vss}
C {asap7/pfet.sym} 2240 3600 0 0 {name=N156 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 3570 0 0 {name=l156s lab=vdd}
C {lab_pin.sym} 2220 3600 0 0 {name=l156g lab=w2}
C {lab_pin.sym} 2260 3630 0 0 {name=l156d lab=c1s}
C {lab_pin.sym} 2260 3600 0 0 {name=l156b lab=vdd}
C {asap7/pfet.sym} 2400 3600 0 0 {name=N157 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 3570 0 0 {name=l157s lab=c1s}
C {lab_pin.sym} 2380 3600 0 0 {name=l157g lab=c0}
C {lab_pin.sym} 2420 3630 0 0 {name=l157d lab=c1y}
C {lab_pin.sym} 2420 3600 0 0 {name=l157b lab=vdd}
C {asap7/nfet.sym} 0 3900 0 0 {name=N158 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 3870 0 0 {name=l158d lab=c1y}
C {lab_pin.sym} -20 3900 0 0 {name=l158g lab=c1x}
C {lab_pin.sym} 20 3930 0 0 {name=l158s lab=c1b}
C {lab_pin.sym} 20 3900 0 0 {name=l158b lab=vss}
C {asap7/nfet.sym} 160 3900 0 0 {name=N159 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 3870 0 0 {name=l159d lab=c1b}
C {lab_pin.sym} 140 3900 0 0 {name=l159g lab=c0}
C {lab_pin.sym} 180 3930 0 0 {name=l159s lab=vss}
C {lab_pin.sym} 180 3900 0 0 {name=l159b lab=vss}
C {asap7/nfet.sym} 320 3900 0 0 {name=N160 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 3870 0 0 {name=l160d lab=c1y}
C {lab_pin.sym} 300 3900 0 0 {name=l160g lab=w2}
C {lab_pin.sym} 340 3930 0 0 {name=l160s lab=vss}
C {lab_pin.sym} 340 3900 0 0 {name=l160b lab=vss}
C {asap7/pfet.sym} 480 3900 0 0 {name=N161 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 3870 0 0 {name=l161s lab=vdd}
C {lab_pin.sym} 460 3900 0 0 {name=l161g lab=c1y}
C {lab_pin.sym} 500 3930 0 0 {name=l161d lab=c1}
C {lab_pin.sym} 500 3900 0 0 {name=l161b lab=vdd}
C {asap7/nfet.sym} 640 3900 0 0 {name=N162 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 3870 0 0 {name=l162d lab=c1}
C {lab_pin.sym} 620 3900 0 0 {name=l162g lab=c0}
C {lab_pin.sym} 660 3930 0 0 {name=l162s lab=c1c}
C {lab_pin.sym} 660 3900 0 0 {name=l162b lab=vss}
C {asap7/nfet.sym} 800 3900 0 0 {name=N163 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 3870 0 0 {name=l163d lab=c1c}
C {lab_pin.sym} 780 3900 0 0 {name=l163g lab=c1y}
C {lab_pin.sym} 820 3930 0 0 {name=l163s lab=vss}
C {lab_pin.sym} 820 3900 0 0 {name=l163b lab=vss}
C {asap7/pfet.sym} 960 3900 0 0 {name=N164 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 3870 0 0 {name=l164s lab=vdd}
C {lab_pin.sym} 940 3900 0 0 {name=l164g lab=c2}
C {lab_pin.sym} 980 3930 0 0 {name=l164d lab=c2a}
C {lab_pin.sym} 980 3900 0 0 {name=l164b lab=vdd}
C {asap7/pfet.sym} 1120 3900 0 0 {name=N165 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 3870 0 0 {name=l165s lab=c2a}
C {lab_pin.sym} 1100 3900 0 0 {name=l165g lab=c1}
C {lab_pin.sym} 1140 3930 0 0 {name=l165d lab=c2x}
C {lab_pin.sym} 1140 3900 0 0 {name=l165b lab=vdd}
C {asap7/nfet.sym} 1280 3900 0 0 {name=N166 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 3870 0 0 {name=l166d lab=c2x}
C {lab_pin.sym} 1260 3900 0 0 {name=l166g lab=c2}
C {lab_pin.sym} 1300 3930 0 0 {name=l166s lab=vss}
C {lab_pin.sym} 1300 3900 0 0 {name=l166b lab=vss}
C {asap7/pfet.sym} 1440 3900 0 0 {name=N167 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1460 3870 0 0 {name=l167s lab=vdd}
C {lab_pin.sym} 1420 3900 0 0 {name=l167g lab=w2}
C {lab_pin.sym} 1460 3930 0 0 {name=l167d lab=c2s}
C {lab_pin.sym} 1460 3900 0 0 {name=l167b lab=vdd}
C {asap7/pfet.sym} 1600 3900 0 0 {name=N168 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 3870 0 0 {name=l168s lab=c2s}
C {lab_pin.sym} 1580 3900 0 0 {name=l168g lab=c1}
C {lab_pin.sym} 1620 3930 0 0 {name=l168d lab=c2y}
C {lab_pin.sym} 1620 3900 0 0 {name=l168b lab=vdd}
C {asap7/nfet.sym} 1760 3900 0 0 {name=N169 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 3870 0 0 {name=l169d lab=c2y}
C {lab_pin.sym} 1740 3900 0 0 {name=l169g lab=c2x}
C {lab_pin.sym} 1780 3930 0 0 {name=l169s lab=c2b}
C {lab_pin.sym} 1780 3900 0 0 {name=l169b lab=vss}
C {asap7/nfet.sym} 1920 3900 0 0 {name=N170 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 3870 0 0 {name=l170d lab=c2b}
C {lab_pin.sym} 1900 3900 0 0 {name=l170g lab=c1}
C {lab_pin.sym} 1940 3930 0 0 {name=l170s lab=vss}
C {lab_pin.sym} 1940 3900 0 0 {name=l170b lab=vss}
C {asap7/nfet.sym} 2080 3900 0 0 {name=N171 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2100 3870 0 0 {name=l171d lab=c2y}
C {lab_pin.sym} 2060 3900 0 0 {name=l171g lab=w2}
C {lab_pin.sym} 2100 3930 0 0 {name=l171s lab=vss}
C {lab_pin.sym} 2100 3900 0 0 {name=l171b lab=vss}
C {asap7/pfet.sym} 2240 3900 0 0 {name=N172 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 3870 0 0 {name=l172s lab=vdd}
C {lab_pin.sym} 2220 3900 0 0 {name=l172g lab=c2y}
C {lab_pin.sym} 2260 3930 0 0 {name=l172d lab=c2}
C {lab_pin.sym} 2260 3900 0 0 {name=l172b lab=vdd}
C {asap7/nfet.sym} 2400 3900 0 0 {name=N173 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 3870 0 0 {name=l173d lab=c2}
C {lab_pin.sym} 2380 3900 0 0 {name=l173g lab=c1}
C {lab_pin.sym} 2420 3930 0 0 {name=l173s lab=c2c}
C {lab_pin.sym} 2420 3900 0 0 {name=l173b lab=vss}
C {asap7/nfet.sym} 0 4200 0 0 {name=N174 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 4170 0 0 {name=l174d lab=c2c}
C {lab_pin.sym} -20 4200 0 0 {name=l174g lab=c2y}
C {lab_pin.sym} 20 4230 0 0 {name=l174s lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l174b lab=vss}
