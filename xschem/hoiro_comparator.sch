v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO comparator} -700 -720 0 0 0.5 0.5 {}
N -560 -240 -560 -260 {lab=sa}
N -560 -200 -560 -170 {lab=vss}
N -560 -120 -560 -140 {lab=sb}
N -560 -80 -560 -50 {lab=vss}
N -560 20 -560 0 {lab=sa}
N -560 60 -560 90 {lab=vss}
N -560 140 -560 120 {lab=sb}
N -560 180 -560 210 {lab=vss}
N -590 -200 -640 -200 {lab=vc1}
N -590 180 -640 180 {lab=vc2}
N -590 -80 -620 -80 {lab=vth}
N -620 -80 -620 -10 {lab=vth}
N -620 -10 -620 60 {lab=vth}
N -620 60 -590 60 {lab=vth}
N -620 -10 -660 -10 {lab=vth}
N -530 -200 -480 -200 {lab=a}
N -480 -200 -480 -140 {lab=a}
N -530 -80 -480 -80 {lab=a}
N -480 -80 -480 -140 {lab=a}
N -480 -140 -440 -140 {lab=a}
N -530 60 -480 60 {lab=b}
N -480 60 -480 120 {lab=b}
N -530 180 -480 180 {lab=b}
N -480 180 -480 120 {lab=b}
N -480 120 -440 120 {lab=b}
N 0 -160 0 -190 {lab=vdd}
N 0 -130 20 -130 {lab=vdd}
N -40 -130 -80 -130 {lab=pbias}
N 0 -100 0 -60 {lab=cs}
N -100 -30 -100 -60 {lab=cs}
N -100 -60 0 -60 {lab=cs}
N 0 -60 100 -60 {lab=cs}
N 100 -60 100 -30 {lab=cs}
N -100 0 -80 0 {lab=cs}
N 100 0 80 0 {lab=cs}
N -140 0 -180 0 {lab=a}
N 140 0 180 0 {lab=b}
N 0 50 0 40 {lab=vss}
N -100 30 -100 70 {lab=d1}
N -100 70 -100 100 {lab=d1}
N -100 100 -100 130 {lab=d1}
N -30 70 -100 70 {lab=d1}
N 100 30 100 70 {lab=d2}
N 100 70 100 100 {lab=d2}
N 100 100 100 130 {lab=d2}
N 30 70 100 70 {lab=d2}
N -60 160 0 160 {lab=d1}
N 0 160 60 160 {lab=d1}
N 0 160 0 100 {lab=d1}
N 0 100 -100 100 {lab=d1}
N -100 160 -120 160 {lab=vss}
N 100 160 120 160 {lab=vss}
N -100 190 -100 210 {lab=vss}
N 100 190 100 210 {lab=vss}
N 340 -100 340 -120 {lab=vdd}
N 340 -70 360 -70 {lab=vdd}
N 300 -70 280 -70 {lab=pbias}
N 340 -40 340 -15 {lab=o2a}
N 340 -15 340 10 {lab=o2a}
N 340 40 360 40 {lab=vdd}
N 300 40 280 40 {lab=pcas}
N 340 70 340 100 {lab=o2}
N 340 100 340 130 {lab=o2}
N 100 100 260 100 {lab=d2}
N 260 100 260 160 {lab=d2}
N 260 160 300 160 {lab=d2}
N 340 160 360 160 {lab=vss}
N 340 190 340 210 {lab=vss}
N 340 100 400 100 {lab=o2}
N 400 100 440 100 {lab=o2}
N 500 30 500 10 {lab=vdd}
N 500 60 520 60 {lab=vdd}
N 500 140 520 140 {lab=vss}
N 500 170 500 190 {lab=vss}
N 440 100 440 60 {lab=o2}
N 440 60 460 60 {lab=o2}
N 440 100 440 140 {lab=o2}
N 440 140 460 140 {lab=o2}
N 500 90 500 100 {lab=o3}
N 500 100 500 110 {lab=o3}
N 500 100 540 100 {lab=o3}
N 540 100 580 100 {lab=o3}
N 640 30 640 10 {lab=vdd}
N 640 60 660 60 {lab=vdd}
N 640 140 660 140 {lab=vss}
N 640 170 640 190 {lab=vss}
N 580 100 580 60 {lab=o3}
N 580 60 600 60 {lab=o3}
N 580 100 580 140 {lab=o3}
N 580 140 600 140 {lab=o3}
N 640 90 640 100 {lab=o3b}
N 640 100 640 110 {lab=o3b}
N 640 100 680 100 {lab=o3b}
N 800 -180 800 -160 {lab=pol}
N 800 -80 800 -100 {lab=polb}
N 800 -220 800 -240 {lab=vdd}
N 800 -40 800 -20 {lab=vss}
N 770 -220 770 -130 {lab=o3b}
N 770 -130 770 -40 {lab=o3b}
N 770 -130 740 -130 {lab=o3b}
N 830 -220 830 -130 {lab=x}
N 830 -130 830 -40 {lab=x}
N 800 80 800 100 {lab=polb}
N 800 180 800 160 {lab=pol}
N 800 40 800 20 {lab=vdd}
N 800 220 800 240 {lab=vss}
N 770 40 770 130 {lab=o3}
N 770 130 770 220 {lab=o3}
N 770 130 740 130 {lab=o3}
N 830 40 830 130 {lab=x}
N 830 130 830 220 {lab=x}
N 830 -130 880 -130 {lab=x}
N 880 -130 880 130 {lab=x}
N 830 130 880 130 {lab=x}
N 880 130 880 0 {lab=x}
N 880 0 920 0 {lab=x}
N 1020 -70 1020 -90 {lab=vdd}
N 1020 -40 1040 -40 {lab=vdd}
N 1020 40 1040 40 {lab=vss}
N 1020 70 1020 90 {lab=vss}
N 920 0 960 0 {lab=x}
N 960 0 960 -40 {lab=x}
N 960 -40 980 -40 {lab=x}
N 960 0 960 40 {lab=x}
N 960 40 980 40 {lab=x}
N 1020 -10 1020 0 {lab=out}
N 1020 0 1020 10 {lab=out}
N 1020 0 1080 0 {lab=out}
C {iopin.sym} -680 -640 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -680 -610 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -680 -580 0 0 {name=p3 lab=pbias sim_pinnumber=3}
C {ipin.sym} -680 -550 0 0 {name=p4 lab=pcas sim_pinnumber=4}
C {ipin.sym} -680 -520 0 0 {name=p5 lab=vc1 sim_pinnumber=5}
C {ipin.sym} -680 -490 0 0 {name=p6 lab=vc2 sim_pinnumber=6}
C {ipin.sym} -680 -460 0 0 {name=p7 lab=vth sim_pinnumber=7}
C {ipin.sym} -680 -430 0 0 {name=p8 lab=sa sim_pinnumber=8}
C {ipin.sym} -680 -400 0 0 {name=p9 lab=sb sim_pinnumber=9}
C {ipin.sym} -680 -370 0 0 {name=p10 lab=pol sim_pinnumber=10}
C {ipin.sym} -680 -340 0 0 {name=p11 lab=polb sim_pinnumber=11}
C {opin.sym} -680 -310 0 0 {name=p12 lab=out sim_pinnumber=12}
C {sky130_fd_pr/nfet_01v8.sym} -560 -220 1 0 {name=Ma1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -260 3 0 {name=l1 sig_type=std_logic lab=sa}
C {lab_pin.sym} -560 -170 1 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 -100 1 0 {name=Mb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -140 3 0 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} -560 -50 1 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 40 1 0 {name=Ma2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 0 3 0 {name=l5 sig_type=std_logic lab=sa}
C {lab_pin.sym} -560 90 1 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 160 1 0 {name=Mb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 120 3 0 {name=l7 sig_type=std_logic lab=sb}
C {lab_pin.sym} -560 210 1 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 -200 0 0 {name=l9 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -640 180 0 0 {name=l10 sig_type=std_logic lab=vc2}
C {lab_pin.sym} -660 -10 0 0 {name=l11 sig_type=std_logic lab=vth}
C {lab_pin.sym} -440 -140 2 0 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -440 120 2 0 {name=l13 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} -20 -130 0 0 {name=Mtl L=1 W=128 nf=16 mult=1 ad=18.56 pd=132.64 as=20.88 ps=149.22 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -190 3 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -130 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -130 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -120 0 0 0 {name=Mp1 L=0.75 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 1 {name=Mp2 L=0.75 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -60 2 0 {name=l17 sig_type=std_logic lab=cs}
C {lab_pin.sym} -80 0 2 0 {name=l18 sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 0 0 0 {name=l19 sig_type=std_logic lab=cs}
C {lab_pin.sym} -180 0 0 0 {name=l20 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 2 0 {name=l21 sig_type=std_logic lab=b}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 70 1 0 {name=Rrl L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 40 3 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 160 0 1 {name=Mn1 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=Mn2 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 100 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 100 100 3 0 {name=l24 sig_type=std_logic lab=d2}
C {lab_pin.sym} -120 160 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 160 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 210 1 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 210 1 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -70 0 0 {name=Mpl L=1 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -120 3 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -70 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -70 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 -15 2 0 {name=l32 sig_type=std_logic lab=o2a}
C {sky130_fd_pr/pfet_01v8.sym} 320 40 0 0 {name=Mplc L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 40 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 40 0 0 {name=l34 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=Mn3 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 160 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 210 1 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 100 3 0 {name=l37 sig_type=std_logic lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 480 60 0 0 {name=Mi1p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=Mi1n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 10 3 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 60 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 140 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 190 1 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 100 3 0 {name=l42 sig_type=std_logic lab=o3}
C {sky130_fd_pr/pfet_01v8.sym} 620 60 0 0 {name=Mi2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=Mi2n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 3 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 60 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 140 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 190 1 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 2 0 {name=l47 sig_type=std_logic lab=o3b}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 3 0 {name=Mgap L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 1 0 {name=Mgan L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -160 1 0 {name=l48 sig_type=std_logic lab=pol}
C {lab_pin.sym} 800 -100 3 0 {name=l49 sig_type=std_logic lab=polb}
C {lab_pin.sym} 800 -240 3 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -20 1 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -130 0 0 {name=l52 sig_type=std_logic lab=o3b}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 3 0 {name=Mgbp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 1 0 {name=Mgbn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 100 1 0 {name=l53 sig_type=std_logic lab=polb}
C {lab_pin.sym} 800 160 3 0 {name=l54 sig_type=std_logic lab=pol}
C {lab_pin.sym} 800 20 3 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 240 1 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 130 0 0 {name=l57 sig_type=std_logic lab=o3}
C {lab_pin.sym} 880 130 2 0 {name=l58 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=Mi3p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=Mi3n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -90 3 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -40 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 40 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 90 1 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 2 0 {name=l63 sig_type=std_logic lab=out}
T {input swap} -700 -330 0 0 0.3 0.3 {}
T {1/0.15 um nfets, each swaps one input with the phase} -720 240 0 0 0.2 0.2 {}
T {phase A (sa): ramp 1 to a, vth to b} -720 260 0 0 0.2 0.2 {}
T {phase B (sb): vth to a, ramp 2 to b} -720 280 0 0 0.2 0.2 {}
T {preamplifier} -260 -330 0 0 0.3 0.3 {}
T {tail 128/1 um, 4x the 32/1 um mirror unit, about 19 uA} 40 -200 0 0 0.2 0.2 {}
T {pair 24/0.75 um, own n-well tied to cs} -400 -60 0 0 0.2 0.2 {}
T {L 0.75 um keeps 0.18 V over the tail at ss_cold} -400 -40 0 0 0.2 0.2 {}
T {loads 4/8 um, gm and flicker below the pair's} -130 240 0 0 0.2 0.2 {}
T {clamp res_high_po 0.35/450 um, about 450 kohm,} -130 260 0 0 0.2 0.2 {}
T {holds d1 and d2 near balance; 450 not 600 um for the drawn d2} -130 280 0 0 0.2 0.2 {}
T {gain stage} 300 -330 0 0 0.3 0.3 {}
T {0.5/1 um, load current density, trips near balance} 260 240 0 0 0.2 0.2 {}
T {load 64/1 um, 2x mirror unit, about 10 uA} 260 260 0 0 0.2 0.2 {}
T {4/0.5 um cascode keeps o2 light} 260 280 0 0 0.2 0.2 {}
T {inverters} 480 -330 0 0 0.3 0.3 {}
T {1/0.15 and 0.5/0.15 um} 460 240 0 0 0.2 0.2 {}
T {output polarity swap} 700 -330 0 0 0.3 0.3 {}
T {pol high: x = o3 (phase B)} 700 280 0 0 0.2 0.2 {}
T {pol low: x = o3b (phase A)} 700 300 0 0 0.2 0.2 {}
