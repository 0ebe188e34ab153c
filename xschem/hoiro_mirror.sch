v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO mirror} -600 -1020 0 0 0.5 0.5 {}
N -360 -420 -280 -420 {}
N -280 -420 20 -420 {}
N 20 -420 420 -420 {}
N 420 -420 640 -420 {}
N 20 -330 20 -420 {}
N 20 -300 40 -300 {}
N 420 -330 420 -420 {}
N 420 -300 440 -300 {}
N -20 -300 -40 -300 {}
N -40 -300 -40 -360 {}
N -40 -360 340 -360 {}
N 340 -360 340 -300 {}
N 340 -300 380 -300 {}
N -40 -360 -200 -360 {}
N -200 -360 -200 -230 {}
N 20 -270 20 -160 {}
N -80 -160 20 -160 {}
N 20 -160 120 -160 {}
N -80 -160 -80 -90 {}
N 120 -160 120 -90 {}
N 420 -270 420 -160 {}
N 320 -160 420 -160 {}
N 420 -160 520 -160 {}
N 320 -160 320 -90 {}
N 520 -160 520 -90 {}
N -120 -60 -140 -60 {}
N -80 -60 -60 -60 {}
N 80 -60 60 -60 {}
N 120 -60 140 -60 {}
N 280 -60 260 -60 {}
N 320 -60 340 -60 {}
N 480 -60 460 -60 {}
N 520 -60 540 -60 {}
N -80 -30 -80 40 {}
N -80 40 20 40 {}
N 20 40 320 40 {}
N 320 -30 320 40 {}
N 120 -30 120 80 {}
N 120 80 420 80 {}
N 420 80 520 80 {}
N 520 -30 520 80 {}
N 20 40 20 190 {}
N 420 80 420 190 {}
N 20 220 40 220 {}
N 420 220 440 220 {}
N -20 220 -40 220 {}
N -40 220 -40 160 {}
N -40 160 340 160 {}
N 340 160 340 220 {}
N 340 220 380 220 {}
N 20 250 20 320 {}
N 20 320 -200 320 {}
N -200 320 -200 350 {}
N -200 320 -200 300 {}
N -200 410 -200 440 {}
N -200 440 -40 440 {}
N -40 440 -40 220 {}
N -220 380 -240 380 {}
N -200 440 -220 440 {}
N 420 250 420 320 {}
N 320 320 420 320 {}
N 420 320 520 320 {}
N 320 320 320 370 {}
N 520 320 520 370 {}
N 280 400 260 400 {}
N 480 400 460 400 {}
N 320 400 340 400 {}
N 520 400 540 400 {}
N 320 430 320 450 {}
N 520 430 520 450 {}
N -280 -330 -280 -420 {}
N -280 -300 -260 -300 {}
N -320 -300 -340 -300 {}
N -280 -270 -280 -250 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=en sim_pinnumber=1}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=pcas sim_pinnumber=4}
C {opin.sym} -600 -740 0 0 {name=p5 lab=ich1 sim_pinnumber=5}
C {opin.sym} -600 -700 0 0 {name=p6 lab=ich2 sim_pinnumber=6}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=pbias sim_pinnumber=7}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=pol sim_pinnumber=8}
C {ipin.sym} -600 -580 0 0 {name=p9 lab=polb sim_pinnumber=9}
C {lab_pin.sym} -360 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mm1 L=1 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mm2 L=1 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -300 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -300 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -230 1 0 {name=l4 sig_type=std_logic lab=pbias}
T {32/1 um, as the comparator tail's unit, so pbias stays} -20 -250 0 0 0.2 0.2 {}
T {mismatch cancels over a period, so no larger unit} 380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -60 0 0 {name=Ms1i L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Ms1o L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=Ms2i L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=Ms2o L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -60 0 0 {name=l5 sig_type=std_logic lab=polb}
C {lab_pin.sym} -60 -60 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -60 0 0 {name=l7 sig_type=std_logic lab=pol}
C {lab_pin.sym} 140 -60 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -60 0 0 {name=l9 sig_type=std_logic lab=pol}
C {lab_pin.sym} 340 -60 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -60 0 0 {name=l11 sig_type=std_logic lab=polb}
C {lab_pin.sym} 540 -60 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {swap: each main device feeds the input in one phase and the ramp in the other} -160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mci L=1 W=128 nf=8 mult=1 ad=18.56 pd=130.32 as=23.2 ps=162.9 nrd=0.00226562 nrs=0.00226562 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=Mco L=1 W=128 nf=8 mult=1 ad=18.56 pd=130.32 as=23.2 ps=162.9 nrd=0.00226562 nrs=0.00226562 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 220 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {input cascode, its drain is the diode node} 60 290 0 0 0.2 0.2 {}
T {128/1 um, low DIBL keeps the ratio over supply} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 380 0 0 {name=Rrb L=133.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -200 300 3 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -240 380 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 440 0 0 {name=l17 sig_type=std_logic lab=pcas}
T {31 kohm (1.41/133.2 um), 0.15 V of cascode bias at 4.8 uA} -340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mt1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mt2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 400 0 0 {name=l18 sig_type=std_logic lab=polb}
C {lab_pin.sym} 460 400 0 0 {name=l19 sig_type=std_logic lab=pol}
C {lab_pin.sym} 340 400 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 1 0 {name=l22 sig_type=std_logic lab=ich1}
C {lab_pin.sym} 520 450 1 0 {name=l23 sig_type=std_logic lab=ich2}
T {C1 in phase A, C2 in phase B, the held one gets nothing} 260 480 0 0 0.2 0.2 {}
T {L 0.5 um keeps the off switch's leakage low at 125 C} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=Mpu L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -300 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -300 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -250 1 0 {name=l26 sig_type=std_logic lab=pbias}
T {mirror off while disabled} -400 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -160 3 0 {name=l27 sig_type=std_logic lab=m1}
C {lab_pin.sym} 420 -160 3 0 {name=l28 sig_type=std_logic lab=m2}
C {lab_pin.sym} 320 40 2 0 {name=l29 sig_type=std_logic lab=si}
C {lab_pin.sym} 520 80 2 0 {name=l30 sig_type=std_logic lab=so}
C {lab_pin.sym} 420 320 3 0 {name=l31 sig_type=std_logic lab=out}
