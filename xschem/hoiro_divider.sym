v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 320 {}
T {@symname} -90 325 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en_b dir=in}
T {en_b} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t0 dir=in}
T {t0} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t1 dir=in}
T {t1} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t2 dir=in}
T {t2} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t3 dir=in}
T {t3} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t4 dir=in}
T {t4} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=t5 dir=in}
T {t5} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=t6 dir=in}
T {t6} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=tb0 dir=in}
T {tb0} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=tb1 dir=in}
T {tb1} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=tb2 dir=in}
T {tb2} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=tb3 dir=in}
T {tb3} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=tb4 dir=in}
T {tb4} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=tb5 dir=in}
T {tb5} -95 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=tb6 dir=in}
T {tb6} -95 274 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vth dir=out}
T {vth} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vi dir=out}
T {vi} 95 54 0 1 0.15 0.15 {}
