v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 ad=@ad as=@as pd=@pd ps=@ps"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=1 ad=@ad as=@as pd=@pd ps=@ps"
template="name=M1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -15 0 15 {}
L 4 5 -20 5 20 {}
L 4 5 -15 20 -15 {}
L 4 5 15 20 15 {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
L 4 5 0 20 0 {}
P 4 4 20 20 15 17.5 15 22.5 20 20 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {@w / @l x@ng} 25 -25 0 0 0.15 0.15 {layer=13}
