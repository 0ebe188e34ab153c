v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO comparator} -200 -1000 0 0 0.5 0.5 {}
N 20 -30 20 -50 {lab=a}
N -20 0 -40 0 {lab=sa}
N 20 30 20 50 {lab=vc1}
N 20 0 40 0 {lab=vss}
N 380 -30 380 -50 {lab=b}
N 340 0 320 0 {lab=sa}
N 380 30 380 50 {lab=vth}
N 380 0 400 0 {lab=vss}
N 740 -30 740 -50 {lab=a}
N 700 0 680 0 {lab=sb}
N 740 30 740 50 {lab=vth}
N 740 0 760 0 {lab=vss}
N 1100 -30 1100 -50 {lab=b}
N 1060 0 1040 0 {lab=sb}
N 1100 30 1100 50 {lab=vc2}
N 1100 0 1120 0 {lab=vss}
N 1460 30 1460 50 {lab=cs}
N 1420 0 1400 0 {lab=pbias}
N 1460 -30 1460 -50 {lab=vdd}
N 1460 0 1480 0 {lab=vdd}
N 20 250 20 270 {lab=d1}
N -20 220 -40 220 {lab=a}
N 20 190 20 170 {lab=cs}
N 20 220 40 220 {lab=cs}
N 380 250 380 270 {lab=d2}
N 340 220 320 220 {lab=b}
N 380 190 380 170 {lab=cs}
N 380 220 400 220 {lab=cs}
N 740 190 740 170 {lab=d1}
N 700 220 680 220 {lab=d1}
N 740 250 740 270 {lab=vss}
N 740 220 760 220 {lab=vss}
N 1100 190 1100 170 {lab=d2}
N 1060 220 1040 220 {lab=d1}
N 1100 250 1100 270 {lab=vss}
N 1100 220 1120 220 {lab=vss}
N 1440 250 1440 270 {lab=d2}
N 1440 190 1440 170 {lab=d1}
N 1420 220 1400 220 {lab=vss}
N 20 410 20 390 {lab=o2}
N -20 440 -40 440 {lab=d2}
N 20 470 20 490 {lab=vss}
N 20 440 40 440 {lab=vss}
N 380 470 380 490 {lab=o2a}
N 340 440 320 440 {lab=pbias}
N 380 410 380 390 {lab=vdd}
N 380 440 400 440 {lab=vdd}
N 740 470 740 490 {lab=o2}
N 700 440 680 440 {lab=pcas}
N 740 410 740 390 {lab=o2a}
N 740 440 760 440 {lab=vdd}
N 1100 470 1100 490 {lab=o3}
N 1060 440 1040 440 {lab=o2}
N 1100 410 1100 390 {lab=vdd}
N 1100 440 1120 440 {lab=vdd}
N 1460 410 1460 390 {lab=o3}
N 1420 440 1400 440 {lab=o2}
N 1460 470 1460 490 {lab=vss}
N 1460 440 1480 440 {lab=vss}
N 20 690 20 710 {lab=o3b}
N -20 660 -40 660 {lab=o3}
N 20 630 20 610 {lab=vdd}
N 20 660 40 660 {lab=vdd}
N 380 630 380 610 {lab=o3b}
N 340 660 320 660 {lab=o3}
N 380 690 380 710 {lab=vss}
N 380 660 400 660 {lab=vss}
N 740 690 740 710 {lab=x}
N 700 660 680 660 {lab=pol}
N 740 630 740 610 {lab=o3b}
N 740 660 760 660 {lab=vdd}
N 1100 630 1100 610 {lab=x}
N 1060 660 1040 660 {lab=polb}
N 1100 690 1100 710 {lab=o3b}
N 1100 660 1120 660 {lab=vss}
N 1460 690 1460 710 {lab=x}
N 1420 660 1400 660 {lab=polb}
N 1460 630 1460 610 {lab=o3}
N 1460 660 1480 660 {lab=vdd}
N 20 850 20 830 {lab=x}
N -20 880 -40 880 {lab=pol}
N 20 910 20 930 {lab=o3}
N 20 880 40 880 {lab=vss}
N 380 910 380 930 {lab=out}
N 340 880 320 880 {lab=x}
N 380 850 380 830 {lab=vdd}
N 380 880 400 880 {lab=vdd}
N 740 850 740 830 {lab=out}
N 700 880 680 880 {lab=x}
N 740 910 740 930 {lab=vss}
N 740 880 760 880 {lab=vss}
C {iopin.sym} -200 -880 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 -840 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -800 0 0 {name=p3 lab=pbias sim_pinnumber=3}
C {ipin.sym} -200 -760 0 0 {name=p4 lab=pcas sim_pinnumber=4}
C {ipin.sym} -200 -720 0 0 {name=p5 lab=vc1 sim_pinnumber=5}
C {ipin.sym} -200 -680 0 0 {name=p6 lab=vc2 sim_pinnumber=6}
C {ipin.sym} -200 -640 0 0 {name=p7 lab=vth sim_pinnumber=7}
C {ipin.sym} -200 -600 0 0 {name=p8 lab=sa sim_pinnumber=8}
C {ipin.sym} -200 -560 0 0 {name=p9 lab=sb sim_pinnumber=9}
C {ipin.sym} -200 -520 0 0 {name=p10 lab=pol sim_pinnumber=10}
C {ipin.sym} -200 -480 0 0 {name=p11 lab=polb sim_pinnumber=11}
C {opin.sym} -200 -440 0 0 {name=p12 lab=out sim_pinnumber=12}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Ma1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Ma2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=Mb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mtl L=1 W=128 nf=16 mult=1 ad=18.56 pd=132.64 as=20.88 ps=149.22 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mp1 L=0.75 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=Mp2 L=0.75 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=Mn1 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=Mn2 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 220 0 0 {name=Rrl W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mn3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=Mpl L=1 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=Mplc L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=Mi1p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mi1n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mi2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=Mi2n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=Mgap L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=Mgan L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=Mgbp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mgbn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=Mi3p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=Mi3n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -50 3 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=sa}
C {lab_pin.sym} 380 50 1 0 {name=l7 sig_type=std_logic lab=vth}
C {lab_pin.sym} 400 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -50 3 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 50 1 0 {name=l11 sig_type=std_logic lab=vth}
C {lab_pin.sym} 760 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -50 3 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1100 50 1 0 {name=l15 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 1120 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 50 1 0 {name=l17 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1400 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1460 -50 3 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 1 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} -40 220 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 170 3 0 {name=l23 sig_type=std_logic lab=cs}
C {lab_pin.sym} 40 220 2 0 {name=l24 sig_type=std_logic lab=cs}
C {lab_pin.sym} 380 270 1 0 {name=l25 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 220 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 170 3 0 {name=l27 sig_type=std_logic lab=cs}
C {lab_pin.sym} 400 220 2 0 {name=l28 sig_type=std_logic lab=cs}
C {lab_pin.sym} 740 170 3 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 220 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 270 1 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 170 3 0 {name=l33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1040 220 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 270 1 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 220 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 270 1 0 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1440 170 3 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1400 220 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 3 0 {name=l40 sig_type=std_logic lab=o2}
C {lab_pin.sym} -40 440 0 0 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 490 1 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 440 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 490 1 0 {name=l44 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 320 440 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 390 3 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 440 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 490 1 0 {name=l48 sig_type=std_logic lab=o2}
C {lab_pin.sym} 680 440 0 0 {name=l49 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 740 390 3 0 {name=l50 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 760 440 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 490 1 0 {name=l52 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1040 440 0 0 {name=l53 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1100 390 3 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 440 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 390 3 0 {name=l56 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1400 440 0 0 {name=l57 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1460 490 1 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 440 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 710 1 0 {name=l60 sig_type=std_logic lab=o3b}
C {lab_pin.sym} -40 660 0 0 {name=l61 sig_type=std_logic lab=o3}
C {lab_pin.sym} 20 610 3 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 660 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 610 3 0 {name=l64 sig_type=std_logic lab=o3b}
C {lab_pin.sym} 320 660 0 0 {name=l65 sig_type=std_logic lab=o3}
C {lab_pin.sym} 380 710 1 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 660 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 710 1 0 {name=l68 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 660 0 0 {name=l69 sig_type=std_logic lab=pol}
C {lab_pin.sym} 740 610 3 0 {name=l70 sig_type=std_logic lab=o3b}
C {lab_pin.sym} 760 660 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 610 3 0 {name=l72 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 660 0 0 {name=l73 sig_type=std_logic lab=polb}
C {lab_pin.sym} 1100 710 1 0 {name=l74 sig_type=std_logic lab=o3b}
C {lab_pin.sym} 1120 660 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 710 1 0 {name=l76 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 660 0 0 {name=l77 sig_type=std_logic lab=polb}
C {lab_pin.sym} 1460 610 3 0 {name=l78 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1480 660 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 3 0 {name=l80 sig_type=std_logic lab=x}
C {lab_pin.sym} -40 880 0 0 {name=l81 sig_type=std_logic lab=pol}
C {lab_pin.sym} 20 930 1 0 {name=l82 sig_type=std_logic lab=o3}
C {lab_pin.sym} 40 880 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 930 1 0 {name=l84 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 880 0 0 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 830 3 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 880 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 830 3 0 {name=l88 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 880 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 930 1 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 880 2 0 {name=l91 sig_type=std_logic lab=vss}
T {input swap, phase A} -60 60 0 0 0.2 0.2 {}
T {input swap, phase B} 660 60 0 0 0.2 0.2 {}
T {plain tail, 4x the 32/1 mirror unit, about 19 uA} 1380 60 0 0 0.2 0.2 {}
T {pair in its own well tied to cs, L 0.75 for ro and headroom} -60 280 0 0 0.2 0.2 {}
T {long loads, low gm and flicker below the pair} 660 280 0 0 0.2 0.2 {}
T {600 kohm sets the gain and noise bandwidth} 1380 280 0 0 0.2 0.2 {}
T {small gate keeps d2 light} -60 500 0 0 0.2 0.2 {}
T {2x the 32/1 mirror unit, about 10 uA} 300 500 0 0 0.2 0.2 {}
T {small split cascode keeps o2 light} 660 500 0 0 0.2 0.2 {}
T {output polarity swap} 660 720 0 0 0.2 0.2 {}
