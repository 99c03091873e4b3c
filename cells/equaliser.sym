v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
T {outp} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=in}
T {outn} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
T {clk} -75 34 0 0 0.15 0.15 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.15 0.15 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
