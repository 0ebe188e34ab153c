v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO mirror} -200 -800 0 0 0.5 0.5 {}
N 20 30 20 50 {lab=a0}
N -20 0 -40 0 {lab=pbias}
N 20 -30 20 -50 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 380 30 380 50 {lab=pbias}
N 340 0 320 0 {lab=pcas}
N 380 -30 380 -50 {lab=a0}
N 380 0 400 0 {lab=vdd}
N 720 30 720 50 {lab=pcas}
N 720 -30 720 -50 {lab=pbias}
N 700 0 680 0 {lab=vss}
N 1100 30 1100 50 {lab=a1}
N 1060 0 1040 0 {lab=pbias}
N 1100 -30 1100 -50 {lab=vdd}
N 1100 0 1120 0 {lab=vdd}
N 1460 30 1460 50 {lab=ich1}
N 1420 0 1400 0 {lab=pcas}
N 1460 -30 1460 -50 {lab=a1}
N 1460 0 1480 0 {lab=vdd}
N 20 250 20 270 {lab=a2}
N -20 220 -40 220 {lab=pbias}
N 20 190 20 170 {lab=vdd}
N 20 220 40 220 {lab=vdd}
N 380 250 380 270 {lab=ich2}
N 340 220 320 220 {lab=pcas}
N 380 190 380 170 {lab=a2}
N 380 220 400 220 {lab=vdd}
N 740 250 740 270 {lab=pbias}
N 700 220 680 220 {lab=en}
N 740 190 740 170 {lab=vdd}
N 740 220 760 220 {lab=vdd}
C {iopin.sym} -200 -680 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 -640 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=en sim_pinnumber=3}
C {iopin.sym} -200 -560 0 0 {name=p4 lab=pcas sim_pinnumber=4}
C {opin.sym} -200 -520 0 0 {name=p5 lab=ich1 sim_pinnumber=5}
C {opin.sym} -200 -480 0 0 {name=p6 lab=ich2 sim_pinnumber=6}
C {iopin.sym} -200 -440 0 0 {name=p7 lab=pbias sim_pinnumber=7}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mm0 L=1 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=Mc0 L=1 W=128 nf=8 mult=1 ad=18.56 pd=130.3 as=23.2 ps=162.9 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=Rrb W=1 L=94.13 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=Mm1 L=1 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mc1 L=1 W=128 nf=8 mult=1 ad=18.56 pd=130.3 as=23.2 ps=162.9 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mm2 L=1 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=Mc2 L=1 W=128 nf=8 mult=1 ad=18.56 pd=130.3 as=23.2 ps=162.9 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=Mpu L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=a0}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 50 1 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 380 -50 3 0 {name=l7 sig_type=std_logic lab=a0}
C {lab_pin.sym} 400 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 50 1 0 {name=l9 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 720 -50 3 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 50 1 0 {name=l12 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1040 0 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1100 -50 3 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 50 1 0 {name=l16 sig_type=std_logic lab=ich1}
C {lab_pin.sym} 1400 0 0 0 {name=l17 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1460 -50 3 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 0 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 1 0 {name=l20 sig_type=std_logic lab=a2}
C {lab_pin.sym} -40 220 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 170 3 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 220 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 270 1 0 {name=l24 sig_type=std_logic lab=ich2}
C {lab_pin.sym} 320 220 0 0 {name=l25 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 380 170 3 0 {name=l26 sig_type=std_logic lab=a2}
C {lab_pin.sym} 400 220 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 270 1 0 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 220 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 170 3 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 220 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {low density, vsg near 1.0 V at tt} -60 60 0 0 0.2 0.2 {}
T {long cascode, low DIBL keeps a0 and a1 equal over supply} 300 60 0 0 0.2 0.2 {}
T {31 kohm, 0.15 V cascode bias at 4.8 uA} 660 60 0 0 0.2 0.2 {}
T {1x to C1} 1020 60 0 0 0.2 0.2 {}
T {1x to C2} -60 280 0 0 0.2 0.2 {}
T {mirror off while disabled} 660 280 0 0 0.2 0.2 {}
