v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
T {@symname} -90 205 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pbias dir=in}
T {pbias} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=pcas dir=in}
T {pcas} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vc1 dir=in}
T {vc1} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vc2 dir=in}
T {vc2} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vth dir=in}
T {vth} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sa dir=in}
T {sa} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=sb dir=in}
T {sb} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pol dir=in}
T {pol} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=polb dir=in}
T {polb} -95 154 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=out dir=out}
T {out} 95 34 0 1 0.15 0.15 {}
