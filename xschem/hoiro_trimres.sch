v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO trimres} -200 -880 0 0 0.5 0.5 {}
N 0 -50 0 -40 {lab=top}
N 0 -40 0 -30 {lab=top}
N 0 -40 220 -40 {lab=top}
N 0 30 0 40 {lab=r1a}
N 0 40 0 50 {lab=r1a}
N -20 0 -40 0 {lab=vss}
N 0 110 0 120 {lab=r1}
N 0 120 0 130 {lab=r1}
N -20 80 -40 80 {lab=vss}
N 0 190 0 200 {lab=r2}
N 0 200 0 210 {lab=r2}
N -20 160 -40 160 {lab=vss}
N 0 270 0 280 {lab=r3}
N 0 280 0 290 {lab=r3}
N -20 240 -40 240 {lab=vss}
N 0 350 0 360 {lab=r4}
N 0 360 0 370 {lab=r4}
N -20 320 -40 320 {lab=vss}
N 0 430 0 440 {lab=r5}
N 0 440 0 450 {lab=r5}
N -20 400 -40 400 {lab=vss}
N 0 510 0 520 {lab=r6}
N 0 520 0 530 {lab=r6}
N -20 480 -40 480 {lab=vss}
N 0 590 0 600 {lab=r7}
N 0 600 0 610 {lab=r7}
N -20 560 -40 560 {lab=vss}
N 0 670 0 690 {lab=vss}
N -20 640 -40 640 {lab=vss}
N 0 120 220 120 {lab=r1}
N 0 200 220 200 {lab=r2}
N 0 280 220 280 {lab=r3}
N 0 360 220 360 {lab=r4}
N 0 440 220 440 {lab=r5}
N 0 520 220 520 {lab=r6}
N 0 600 220 600 {lab=r7}
N 220 -40 220 10 {lab=top}
N 220 70 220 120 {lab=r1}
N 180 40 160 40 {lab=t6}
N 220 40 260 40 {lab=vss}
N 220 120 220 130 {lab=r1}
N 220 190 220 200 {lab=r2}
N 180 160 160 160 {lab=t5}
N 220 160 260 160 {lab=vss}
N 220 200 220 210 {lab=r2}
N 220 270 220 280 {lab=r3}
N 180 240 160 240 {lab=t4}
N 220 240 260 240 {lab=vss}
N 220 280 220 290 {lab=r3}
N 220 350 220 360 {lab=r4}
N 180 320 160 320 {lab=t3}
N 220 320 260 320 {lab=vss}
N 220 360 220 370 {lab=r4}
N 220 430 220 440 {lab=r5}
N 180 400 160 400 {lab=t2}
N 220 400 260 400 {lab=vss}
N 220 440 220 450 {lab=r5}
N 220 510 220 520 {lab=r6}
N 180 480 160 480 {lab=t1}
N 220 480 260 480 {lab=vss}
N 220 520 220 530 {lab=r6}
N 220 590 220 600 {lab=r7}
N 180 560 160 560 {lab=t0}
N 220 560 260 560 {lab=vss}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=top sim_pinnumber=1}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -680 0 0 {name=p3 lab=t0 sim_pinnumber=3}
C {ipin.sym} -200 -640 0 0 {name=p4 lab=t1 sim_pinnumber=4}
C {ipin.sym} -200 -600 0 0 {name=p5 lab=t2 sim_pinnumber=5}
C {ipin.sym} -200 -560 0 0 {name=p6 lab=t3 sim_pinnumber=6}
C {ipin.sym} -200 -520 0 0 {name=p7 lab=t4 sim_pinnumber=7}
C {ipin.sym} -200 -480 0 0 {name=p8 lab=t5 sim_pinnumber=8}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=t6 sim_pinnumber=9}
C {lab_pin.sym} 0 -50 3 0 {name=l1 sig_type=std_logic lab=top}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rs6a W=2 L=9.2893 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=Rs6b W=2 L=9.2893 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=Rs5 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 160 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=Rs4 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -40 240 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=Rs3 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -40 320 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rs2 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} -40 400 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rs1 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} -40 480 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=Rs0 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} -40 560 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=Rfix W=2 L=92.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 1 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 640 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=Mw6 L=0.15 W=11.69 nf=1 mult=1 ad=3.39 pd=23.96 as=3.39 ps=23.96 nrd=0.02481 nrs=0.02481 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 40 0 0 {name=l12 sig_type=std_logic lab=t6}
C {lab_pin.sym} 260 40 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=Mw5 L=0.15 W=23.38 nf=2 mult=1 ad=3.39 pd=23.96 as=6.78 ps=47.92 nrd=0.0124 nrs=0.0124 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 160 0 0 {name=l14 sig_type=std_logic lab=t5}
C {lab_pin.sym} 260 160 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mw4 L=0.15 W=46.76 nf=4 mult=1 ad=6.78 pd=47.92 as=10.17 ps=71.88 nrd=0.006202 nrs=0.006202 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 240 0 0 {name=l16 sig_type=std_logic lab=t4}
C {lab_pin.sym} 260 240 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=Mw3 L=0.15 W=93.52 nf=8 mult=1 ad=13.56 pd=95.84 as=16.95 ps=119.8 nrd=0.003101 nrs=0.003101 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 320 0 0 {name=l18 sig_type=std_logic lab=t3}
C {lab_pin.sym} 260 320 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mw2 L=0.15 W=187 nf=16 mult=1 ad=27.11 pd=191.6 as=30.5 ps=215.6 nrd=0.001551 nrs=0.001551 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 400 0 0 {name=l20 sig_type=std_logic lab=t2}
C {lab_pin.sym} 260 400 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mw1 L=0.15 W=374.1 nf=32 mult=1 ad=54.24 pd=383.4 as=57.63 ps=407.3 nrd=0.0007752 nrs=0.0007752 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 480 0 0 {name=l22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 260 480 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=Mw0 L=0.15 W=748.2 nf=64 mult=1 ad=108.5 pd=766.8 as=111.9 ps=790.7 nrd=0.0003876 nrs=0.0003876 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 560 0 0 {name=l24 sig_type=std_logic lab=t0}
C {lab_pin.sym} 260 560 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 120 0 1 {name=l100 sig_type=std_logic lab=r1}
C {lab_pin.sym} 110 200 0 1 {name=l101 sig_type=std_logic lab=r2}
C {lab_pin.sym} 110 280 0 1 {name=l102 sig_type=std_logic lab=r3}
C {lab_pin.sym} 110 360 0 1 {name=l103 sig_type=std_logic lab=r4}
C {lab_pin.sym} 110 440 0 1 {name=l104 sig_type=std_logic lab=r5}
C {lab_pin.sym} 110 520 0 1 {name=l105 sig_type=std_logic lab=r6}
C {lab_pin.sym} 110 600 0 1 {name=l106 sig_type=std_logic lab=r7}
T {r = 53.4 ohm at tt. Every segment is made of one unit, 32 r: res_high_po 2/9.29 um, 1.71 kohm,} 320 -200 0 0 0.2 0.2 {}
T {so heads and body keep the binary ratios at every corner and temperature.} 320 -170 0 0 0.2 0.2 {}
T {A unit this long keeps the heads near 12% of R, so the segments keep the coefficient that set the drift null.} 320 -140 0 0 0.2 0.2 {}
T {64 r: two units in series} 320 30 0 0 0.2 0.2 {}
T {Ron near 0.02 of its segment, so supply and temperature move code 127 little} 320 60 0 0 0.2 0.2 {}
T {32 r: one unit} 320 150 0 0 0.2 0.2 {}
T {equal fingers, so Ron scales with the segment} 320 180 0 0 0.2 0.2 {}
T {16 r: two units in parallel} 320 230 0 0 0.2 0.2 {}
T {8 r: four in parallel} 320 310 0 0 0.2 0.2 {}
T {4 r: eight in parallel} 320 390 0 0 0.2 0.2 {}
T {2 r: sixteen in parallel} 320 470 0 0 0.2 0.2 {}
T {1 r: thirty-two in parallel} 320 550 0 0 0.2 0.2 {}
T {285 r, b - 127 = 285} 60 630 0 0 0.2 0.2 {}
