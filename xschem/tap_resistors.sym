v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 450 {}
B 5 77.5 -2.5 82.5 2.5 {name=tapp0 dir=inout}
L 4 60 0 80 0 {}
T {tapp0} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=tapp1 dir=inout}
L 4 60 20 80 20 {}
T {tapp1} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=tapp2 dir=inout}
L 4 60 40 80 40 {}
T {tapp2} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=tapp3 dir=inout}
L 4 60 60 80 60 {}
T {tapp3} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=tapp4 dir=inout}
L 4 60 80 80 80 {}
T {tapp4} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=tapp5 dir=inout}
L 4 60 100 80 100 {}
T {tapp5} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=tapp6 dir=inout}
L 4 60 120 80 120 {}
T {tapp6} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=tapp7 dir=inout}
L 4 60 140 80 140 {}
T {tapp7} 55 135 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=tapn0 dir=inout}
L 4 60 160 80 160 {}
T {tapn0} 55 155 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=tapn1 dir=inout}
L 4 60 180 80 180 {}
T {tapn1} 55 175 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=tapn2 dir=inout}
L 4 60 200 80 200 {}
T {tapn2} 55 195 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=tapn3 dir=inout}
L 4 60 220 80 220 {}
T {tapn3} 55 215 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=tapn4 dir=inout}
L 4 60 240 80 240 {}
T {tapn4} 55 235 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=tapn5 dir=inout}
L 4 60 260 80 260 {}
T {tapn5} 55 255 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=tapn6 dir=inout}
L 4 60 280 80 280 {}
T {tapn6} 55 275 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=tapn7 dir=inout}
L 4 60 300 80 300 {}
T {tapn7} 55 295 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=outp dir=inout}
L 4 60 320 80 320 {}
T {outp} 55 315 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=outn dir=inout}
L 4 60 340 80 340 {}
T {outn} 55 335 0 1 0.15 0.15 {}
B 5 77.5 357.5 82.5 362.5 {name=nrz_tapp dir=inout}
L 4 60 360 80 360 {}
T {nrz_tapp} 55 355 0 1 0.15 0.15 {}
B 5 77.5 377.5 82.5 382.5 {name=nrz_tapn dir=inout}
L 4 60 380 80 380 {}
T {nrz_tapn} 55 375 0 1 0.15 0.15 {}
B 5 77.5 397.5 82.5 402.5 {name=nrzp dir=inout}
L 4 60 400 80 400 {}
T {nrzp} 55 395 0 1 0.15 0.15 {}
B 5 77.5 417.5 82.5 422.5 {name=nrzn dir=inout}
L 4 60 420 80 420 {}
T {nrzn} 55 415 0 1 0.15 0.15 {}
B 5 77.5 437.5 82.5 442.5 {name=vss dir=inout}
L 4 60 440 80 440 {}
T {vss} 55 435 0 1 0.15 0.15 {}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
