v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 500 {}
T {@symname} -90 505 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
T {en} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cmp dir=in}
T {cmp} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=trim0 dir=in}
T {trim0} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trim1 dir=in}
T {trim1} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trim2 dir=in}
T {trim2} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim3 dir=in}
T {trim3} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim4 dir=in}
T {trim4} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=trim5 dir=in}
T {trim5} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim6 dir=in}
T {trim6} -95 154 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=clk dir=out}
T {clk} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=sa dir=out}
T {sa} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=sb dir=out}
T {sb} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=rst1 dir=out}
T {rst1} 95 94 0 1 0.15 0.15 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=rst2 dir=out}
T {rst2} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=pol dir=out}
T {pol} 95 134 0 1 0.15 0.15 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=polb dir=out}
T {polb} 95 154 0 1 0.15 0.15 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=en_b dir=out}
T {en_b} 95 174 0 1 0.15 0.15 {}
L 4 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=t0 dir=out}
T {t0} 95 194 0 1 0.15 0.15 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=t1 dir=out}
T {t1} 95 214 0 1 0.15 0.15 {}
L 4 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=t2 dir=out}
T {t2} 95 234 0 1 0.15 0.15 {}
L 4 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=t3 dir=out}
T {t3} 95 254 0 1 0.15 0.15 {}
L 4 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=t4 dir=out}
T {t4} 95 274 0 1 0.15 0.15 {}
L 4 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=t5 dir=out}
T {t5} 95 294 0 1 0.15 0.15 {}
L 4 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=t6 dir=out}
T {t6} 95 314 0 1 0.15 0.15 {}
L 4 100 340 120 340 {}
B 5 117.5 337.5 122.5 342.5 {name=tb0 dir=out}
T {tb0} 95 334 0 1 0.15 0.15 {}
L 4 100 360 120 360 {}
B 5 117.5 357.5 122.5 362.5 {name=tb1 dir=out}
T {tb1} 95 354 0 1 0.15 0.15 {}
L 4 100 380 120 380 {}
B 5 117.5 377.5 122.5 382.5 {name=tb2 dir=out}
T {tb2} 95 374 0 1 0.15 0.15 {}
L 4 100 400 120 400 {}
B 5 117.5 397.5 122.5 402.5 {name=tb3 dir=out}
T {tb3} 95 394 0 1 0.15 0.15 {}
L 4 100 420 120 420 {}
B 5 117.5 417.5 122.5 422.5 {name=tb4 dir=out}
T {tb4} 95 414 0 1 0.15 0.15 {}
L 4 100 440 120 440 {}
B 5 117.5 437.5 122.5 442.5 {name=tb5 dir=out}
T {tb5} 95 434 0 1 0.15 0.15 {}
L 4 100 460 120 460 {}
B 5 117.5 457.5 122.5 462.5 {name=tb6 dir=out}
T {tb6} 95 454 0 1 0.15 0.15 {}
