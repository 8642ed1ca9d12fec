v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 170 {}
B 5 77.5 -2.5 82.5 2.5 {name=inp dir=inout}
L 4 60 0 80 0 {}
T {inp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=inn dir=inout}
L 4 60 20 80 20 {}
T {inn} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vgp dir=inout}
L 4 60 40 80 40 {}
T {vgp} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vgn dir=inout}
L 4 60 60 80 60 {}
T {vgn} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=zp dir=inout}
L 4 60 80 80 80 {}
T {zp} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=zn dir=inout}
L 4 60 100 80 100 {}
T {zn} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=thp dir=inout}
L 4 60 120 80 120 {}
T {thp} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=thn dir=inout}
L 4 60 140 80 140 {}
T {thn} 55 135 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=vss dir=inout}
L 4 60 160 80 160 {}
T {vss} 55 155 0 1 0.15 0.15 {}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
