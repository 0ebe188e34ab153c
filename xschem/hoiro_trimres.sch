v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO trimres} -200 -880 0 0 0.5 0.5 {}
N 0 30 0 50 {lab=r1}
N 0 -30 0 -50 {lab=top}
N -20 0 -40 0 {lab=vss}
N 380 -30 380 -50 {lab=top}
N 340 0 320 0 {lab=t6}
N 380 30 380 50 {lab=r1}
N 380 0 400 0 {lab=vss}
N 720 30 720 50 {lab=r2}
N 720 -30 720 -50 {lab=r1}
N 700 0 680 0 {lab=vss}
N 1100 -30 1100 -50 {lab=r1}
N 1060 0 1040 0 {lab=t5}
N 1100 30 1100 50 {lab=r2}
N 1100 0 1120 0 {lab=vss}
N 1440 30 1440 50 {lab=r3}
N 1440 -30 1440 -50 {lab=r2}
N 1420 0 1400 0 {lab=vss}
N 20 190 20 170 {lab=r2}
N -20 220 -40 220 {lab=t4}
N 20 250 20 270 {lab=r3}
N 20 220 40 220 {lab=vss}
N 360 250 360 270 {lab=r4}
N 360 190 360 170 {lab=r3}
N 340 220 320 220 {lab=vss}
N 740 190 740 170 {lab=r3}
N 700 220 680 220 {lab=t3}
N 740 250 740 270 {lab=r4}
N 740 220 760 220 {lab=vss}
N 1080 250 1080 270 {lab=r5}
N 1080 190 1080 170 {lab=r4}
N 1460 190 1460 170 {lab=r4}
N 1420 220 1400 220 {lab=t2}
N 1460 250 1460 270 {lab=r5}
N 1460 220 1480 220 {lab=vss}
N 0 470 0 490 {lab=r6}
N 0 410 0 390 {lab=r5}
N 380 410 380 390 {lab=r5}
N 340 440 320 440 {lab=t1}
N 380 470 380 490 {lab=r6}
N 380 440 400 440 {lab=vss}
N 720 470 720 490 {lab=r7}
N 720 410 720 390 {lab=r6}
N 1100 410 1100 390 {lab=r6}
N 1060 440 1040 440 {lab=t0}
N 1100 470 1100 490 {lab=r7}
N 1100 440 1120 440 {lab=vss}
N 1440 470 1440 490 {lab=vss}
N 1440 410 1440 390 {lab=r7}
N 1420 440 1400 440 {lab=vss}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=top sim_pinnumber=1}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -680 0 0 {name=p3 lab=t0 sim_pinnumber=3}
C {ipin.sym} -200 -640 0 0 {name=p4 lab=t1 sim_pinnumber=4}
C {ipin.sym} -200 -600 0 0 {name=p5 lab=t2 sim_pinnumber=5}
C {ipin.sym} -200 -560 0 0 {name=p6 lab=t3 sim_pinnumber=6}
C {ipin.sym} -200 -520 0 0 {name=p7 lab=t4 sim_pinnumber=7}
C {ipin.sym} -200 -480 0 0 {name=p8 lab=t5 sim_pinnumber=8}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=t6 sim_pinnumber=9}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rs6 W=2 L=19.812 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Mw6 L=0.15 W=11.69 nf=1 mult=1 ad=3.39 pd=23.96 as=3.39 ps=23.96 nrd=0.02481 nrs=0.02481 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=Rs5 W=2 L=9.2893 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=Mw5 L=0.15 W=23.38 nf=2 mult=1 ad=3.39 pd=23.96 as=6.78 ps=47.92 nrd=0.0124 nrs=0.0124 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=Rs4 W=2 L=4.0279 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mw4 L=0.15 W=46.76 nf=4 mult=1 ad=6.78 pd=47.92 as=10.17 ps=71.88 nrd=0.006202 nrs=0.006202 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 220 0 0 {name=Rs3 W=2 L=1.3973 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=Mw3 L=0.15 W=93.52 nf=8 mult=1 ad=13.56 pd=95.84 as=16.95 ps=119.8 nrd=0.003101 nrs=0.003101 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 1080 220 0 0 {name=Rs2 W=1 L=4.1888 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=Mw2 L=0.15 W=187 nf=16 mult=1 ad=27.11 pd=191.6 as=30.5 ps=215.6 nrd=0.001551 nrs=0.001551 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 0 440 0 0 {name=Rs1 W=1 L=2.0944 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=Mw1 L=0.15 W=374.1 nf=32 mult=1 ad=54.24 pd=383.4 as=57.63 ps=407.3 nrd=0.0007752 nrs=0.0007752 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 720 440 0 0 {name=Rs0 W=1 L=1.0472 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=Mw0 L=0.15 W=748.2 nf=64 mult=1 ad=108.5 pd=766.8 as=111.9 ps=790.7 nrd=0.0003876 nrs=0.0003876 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 440 0 0 {name=Rfix W=2 L=92.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 1 0 {name=l1 sig_type=std_logic lab=r1}
C {lab_pin.sym} 0 -50 3 0 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -50 3 0 {name=l4 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=t6}
C {lab_pin.sym} 380 50 1 0 {name=l6 sig_type=std_logic lab=r1}
C {lab_pin.sym} 400 0 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 50 1 0 {name=l8 sig_type=std_logic lab=r2}
C {lab_pin.sym} 720 -50 3 0 {name=l9 sig_type=std_logic lab=r1}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -50 3 0 {name=l11 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1100 50 1 0 {name=l13 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1120 0 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 50 1 0 {name=l15 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1440 -50 3 0 {name=l16 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1400 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 170 3 0 {name=l18 sig_type=std_logic lab=r2}
C {lab_pin.sym} -40 220 0 0 {name=l19 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 270 1 0 {name=l20 sig_type=std_logic lab=r3}
C {lab_pin.sym} 40 220 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 270 1 0 {name=l22 sig_type=std_logic lab=r4}
C {lab_pin.sym} 360 170 3 0 {name=l23 sig_type=std_logic lab=r3}
C {lab_pin.sym} 320 220 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 170 3 0 {name=l25 sig_type=std_logic lab=r3}
C {lab_pin.sym} 680 220 0 0 {name=l26 sig_type=std_logic lab=t3}
C {lab_pin.sym} 740 270 1 0 {name=l27 sig_type=std_logic lab=r4}
C {lab_pin.sym} 760 220 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 270 1 0 {name=l29 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1080 170 3 0 {name=l30 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1460 170 3 0 {name=l31 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1400 220 0 0 {name=l32 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1460 270 1 0 {name=l33 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1480 220 2 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 490 1 0 {name=l35 sig_type=std_logic lab=r6}
C {lab_pin.sym} 0 390 3 0 {name=l36 sig_type=std_logic lab=r5}
C {lab_pin.sym} 380 390 3 0 {name=l37 sig_type=std_logic lab=r5}
C {lab_pin.sym} 320 440 0 0 {name=l38 sig_type=std_logic lab=t1}
C {lab_pin.sym} 380 490 1 0 {name=l39 sig_type=std_logic lab=r6}
C {lab_pin.sym} 400 440 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 490 1 0 {name=l41 sig_type=std_logic lab=r7}
C {lab_pin.sym} 720 390 3 0 {name=l42 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1100 390 3 0 {name=l43 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1040 440 0 0 {name=l44 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1100 490 1 0 {name=l45 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1120 440 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 490 1 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 390 3 0 {name=l48 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1400 440 0 0 {name=l49 sig_type=std_logic lab=vss}
T {64 r, r = 53.5 ohm} -60 60 0 0 0.2 0.2 {}
T {Ron near 0.02 of its segment, so supply and temperature move code 127 little} 300 60 0 0 0.2 0.2 {}
T {32 r} 660 60 0 0 0.2 0.2 {}
T {equal fingers, so Ron scales with the segment} 1020 60 0 0 0.2 0.2 {}
T {16 r} 1380 60 0 0 0.2 0.2 {}
T {8 r, head included} 300 280 0 0 0.2 0.2 {}
T {4 r, too short for res_high_po} 1020 280 0 0 0.2 0.2 {}
T {2 r} -60 500 0 0 0.2 0.2 {}
T {1 r} 660 500 0 0 0.2 0.2 {}
T {285 r, b - 127 = 285} 1380 500 0 0 0.2 0.2 {}
