v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
T {@symname} -90 85 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=rst1 dir=in}
T {rst1} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rst2 dir=in}
T {rst2} -95 14 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
T {vss} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vc1 dir=inout}
T {vc1} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vc2 dir=inout}
T {vc2} 95 34 0 1 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=coarse0 dir=in}
T {coarse0} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=coarse1 dir=in}
T {coarse1} -95 54 0 0 0.15 0.15 {}
