v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model l=@l nfin=@nfin asej='@nfin * 9.18e-16' adej='@nfin * 9.18e-16' psej='@nfin * 6.8e-8' pdej='@nfin * 6.8e-8'"
template="name=N1
model=pmos_lvt
l=20n
nfin=2
"}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 2.5 0 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 0 20 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {@model} 30 -8.75 2 1 0.2 0.2 {}
T {nfin=@nfin l=@l} 25 5 0 0 0.2 0.2 {layer=13}
