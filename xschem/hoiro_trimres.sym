v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
T {@symname} -90 165 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t0 dir=in}
T {t0} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t1 dir=in}
T {t1} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t2 dir=in}
T {t2} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t3 dir=in}
T {t3} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t4 dir=in}
T {t4} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t5 dir=in}
T {t5} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=t6 dir=in}
T {t6} -95 114 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=top dir=inout}
T {top} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.15 0.15 {}
