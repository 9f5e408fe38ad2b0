v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock spine stage} -200 -200 0 0 0.3 0.3 {}
T {32 fins: spine driver as specified} 60 -70 0 0 0.15 0.15 {}
T {32 fins: as specified} 60 60 0 0 0.15 0.15 {}
T {40f of spine wire} 180 40 0 0 0.15 0.15 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=in}
C {opin.sym} -100 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -160 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -20 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -50 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vss}
C {capa.sym} 160 0 0 0 {name=C1 value=40f m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 160 30 0 0 {name=l10 lab=vss}
