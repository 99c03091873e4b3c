v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 -100 170 100 170 {}
L 4 -100 -170 -100 170 {}
L 4 100 -170 100 170 {}
B 5 117.5 -152.5 122.5 -147.5 {name=vin dir=inout}
B 5 -122.5 -152.5 -117.5 -147.5 {name=sample dir=in}
B 5 117.5 -132.5 122.5 -127.5 {name=top_rst dir=out}
B 5 117.5 -112.5 122.5 -107.5 {name=hold dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=bp2 dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=bp3 dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=bp4 dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=bp5 dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=bp6 dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=bp7 dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=bp8 dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=bp9 dir=inout}
B 5 117.5 67.5 122.5 72.5 {name=bp10 dir=inout}
B 5 117.5 87.5 122.5 92.5 {name=bp11 dir=inout}
B 5 117.5 107.5 122.5 112.5 {name=bp12 dir=inout}
B 5 117.5 127.5 122.5 132.5 {name=vdd dir=inout}
B 5 117.5 147.5 122.5 152.5 {name=vss dir=inout}
L 4 100 -150 120 -150 {}
T {vin} 95 -156 0 1 0.15 0.15 {}
L 4 -120 -150 -100 -150 {}
T {sample} -95 -156 0 0 0.15 0.15 {}
L 4 100 -130 120 -130 {}
T {top_rst} 95 -136 0 1 0.15 0.15 {}
L 4 100 -110 120 -110 {}
T {hold} 95 -116 0 1 0.15 0.15 {}
L 4 100 -90 120 -90 {}
T {bp2} 95 -96 0 1 0.15 0.15 {}
L 4 100 -70 120 -70 {}
T {bp3} 95 -76 0 1 0.15 0.15 {}
L 4 100 -50 120 -50 {}
T {bp4} 95 -56 0 1 0.15 0.15 {}
L 4 100 -30 120 -30 {}
T {bp5} 95 -36 0 1 0.15 0.15 {}
L 4 100 -10 120 -10 {}
T {bp6} 95 -16 0 1 0.15 0.15 {}
L 4 100 10 120 10 {}
T {bp7} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
T {bp8} 95 24 0 1 0.15 0.15 {}
L 4 100 50 120 50 {}
T {bp9} 95 44 0 1 0.15 0.15 {}
L 4 100 70 120 70 {}
T {bp10} 95 64 0 1 0.15 0.15 {}
L 4 100 90 120 90 {}
T {bp11} 95 84 0 1 0.15 0.15 {}
L 4 100 110 120 110 {}
T {bp12} 95 104 0 1 0.15 0.15 {}
L 4 100 130 120 130 {}
T {vdd} 95 124 0 1 0.15 0.15 {}
L 4 100 150 120 150 {}
T {vss} 95 144 0 1 0.15 0.15 {}
T {@symname} -60 -200 0 0 0.25 0.25 {}
T {@name} -60 175 0 0 0.2 0.2 {}
