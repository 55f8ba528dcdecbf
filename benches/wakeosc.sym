v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist wakeosc"
template="name=xdut"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=CLK dir=out}
T {VDD} -55 -26 0 0 0.2 0.2 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
T {CLK} 55 -6 0 1 0.2 0.2 {}
T {wakeosc} -30 -10 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
