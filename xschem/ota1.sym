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
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vip dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vin dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vop dir=out}
B 5 77.5 57.5 82.5 62.5 {name=von dir=out}
B 5 77.5 77.5 82.5 82.5 {name=ibias dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vcmref dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=rst dir=in}
L 4 60 0 80 0 {}
T {vdd} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {vss} 55 15 0 1 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {vip} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {vin} -55 15 0 0 0.15 0.15 {}
L 4 60 40 80 40 {}
T {vop} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {von} 55 55 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
T {ibias} 55 75 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {vcmref} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {rst} -55 55 0 0 0.15 0.15 {}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
