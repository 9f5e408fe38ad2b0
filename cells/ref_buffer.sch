v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -200 -200 0 0 0.3 0.3 {}
T {4 fins at 40n: less flicker, 250 MHz leaves time} -160 -70 0 0 0.15 0.15 {}
T {4 fins at 40n: pairs with the PMOS} -160 60 0 0 0.15 0.15 {}
T {18 fins: rise under 25 ps into 6f, slow corner} 140 -70 0 0 0.15 0.15 {}
T {16 fins: matches the fall to the rise} 140 60 0 0 0.15 0.15 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=in}
C {opin.sym} -100 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -160 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} -100 -50 0 0 {name=N1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -50 0 0 {name=l2 lab=in}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=mid}
C {lab_pin.sym} -80 -50 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} -100 50 0 0 {name=N2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -120 50 0 0 {name=l6 lab=in}
C {lab_pin.sym} -80 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 50 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 100 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 120 -80 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 80 -50 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 120 -20 0 0 {name=l11 lab=out}
C {lab_pin.sym} 120 -50 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 100 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 120 20 0 0 {name=l13 lab=out}
C {lab_pin.sym} 80 50 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 120 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 50 0 0 {name=l16 lab=vss}
