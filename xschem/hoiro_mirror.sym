v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
T {@symname} -90 185 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
T {en} -95 -6 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=pcas dir=inout}
T {pcas} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=ich1 dir=out}
T {ich1} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ich2 dir=out}
T {ich2} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=pbias dir=inout}
T {pbias} 95 94 0 1 0.15 0.15 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=pol dir=in}
T {pol} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=polb dir=in}
T {polb} 95 134 0 1 0.15 0.15 {}
