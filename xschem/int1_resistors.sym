v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
B 5 77.5 -2.5 82.5 2.5 {name=inp dir=inout}
L 4 60 0 80 0 {}
T {inp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=inn dir=inout}
L 4 60 20 80 20 {}
T {inn} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=r1p dir=inout}
L 4 60 40 80 40 {}
T {r1p} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=r1n dir=inout}
L 4 60 60 80 60 {}
T {r1n} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 60 80 80 80 {}
T {vss} 55 75 0 1 0.15 0.15 {}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
