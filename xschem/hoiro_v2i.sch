v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO v2i} -200 -840 0 0 0.5 0.5 {}
N 20 30 20 50 {lab=nb}
N -20 0 -40 0 {lab=nb}
N 20 -30 20 -50 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 360 30 360 50 {lab=nbr}
N 360 -30 360 -50 {lab=nb}
N 340 0 320 0 {lab=vss}
N 740 -30 740 -50 {lab=nbr}
N 700 0 680 0 {lab=en}
N 740 30 740 50 {lab=vss}
N 740 0 760 0 {lab=vss}
N 1100 30 1100 50 {lab=nb}
N 1060 0 1040 0 {lab=en}
N 1100 -30 1100 -50 {lab=vdd}
N 1100 0 1120 0 {lab=vdd}
N 1460 30 1460 50 {lab=cs}
N 1420 0 1400 0 {lab=nb}
N 1460 -30 1460 -50 {lab=vdd}
N 1460 0 1480 0 {lab=vdd}
N 20 250 20 270 {lab=d1}
N -20 220 -40 220 {lab=vi}
N 20 190 20 170 {lab=cs}
N 20 220 40 220 {lab=cs}
N 380 250 380 270 {lab=gate}
N 340 220 320 220 {lab=sense}
N 380 190 380 170 {lab=cs}
N 380 220 400 220 {lab=cs}
N 740 190 740 170 {lab=d1}
N 700 220 680 220 {lab=d1}
N 740 250 740 270 {lab=vss}
N 740 220 760 220 {lab=vss}
N 1100 190 1100 170 {lab=gate}
N 1060 220 1040 220 {lab=d1}
N 1100 250 1100 270 {lab=vss}
N 1100 220 1120 220 {lab=vss}
N 1440 190 1440 170 {lab=gate}
N 1440 250 1440 270 {lab=vss}
N 20 410 20 390 {lab=gate}
N -20 440 -40 440 {lab=en_b}
N 20 470 20 490 {lab=vss}
N 20 440 40 440 {lab=vss}
N 380 410 380 390 {lab=pcas}
N 340 440 320 440 {lab=gate}
N 380 470 380 490 {lab=rs}
N 380 440 400 440 {lab=vss}
C {iopin.sym} -200 -720 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 -680 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -640 0 0 {name=p3 lab=en sim_pinnumber=3}
C {ipin.sym} -200 -600 0 0 {name=p4 lab=en_b sim_pinnumber=4}
C {ipin.sym} -200 -560 0 0 {name=p5 lab=vi sim_pinnumber=5}
C {ipin.sym} -200 -520 0 0 {name=p6 lab=sense sim_pinnumber=6}
C {iopin.sym} -200 -480 0 0 {name=p7 lab=rs sim_pinnumber=7}
C {iopin.sym} -200 -440 0 0 {name=p8 lab=pcas sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mbd L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=Rrb W=1 L=1076 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mbsw L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=Mbpu L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mtail L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Min1 L=4 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=Min2 L=4 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=Mld1 L=16 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=Mld2 L=16 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 220 0 0 {name=Ccc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mgpd L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=Mfol L=1 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 50 1 0 {name=l5 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 360 -50 3 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -50 3 0 {name=l8 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 50 1 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 50 1 0 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1040 0 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 -50 3 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 50 1 0 {name=l16 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1400 0 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 -50 3 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 1 0 {name=l20 sig_type=std_logic lab=d1}
C {lab_pin.sym} -40 220 0 0 {name=l21 sig_type=std_logic lab=vi}
C {lab_pin.sym} 20 170 3 0 {name=l22 sig_type=std_logic lab=cs}
C {lab_pin.sym} 40 220 2 0 {name=l23 sig_type=std_logic lab=cs}
C {lab_pin.sym} 380 270 1 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 220 0 0 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 170 3 0 {name=l26 sig_type=std_logic lab=cs}
C {lab_pin.sym} 400 220 2 0 {name=l27 sig_type=std_logic lab=cs}
C {lab_pin.sym} 740 170 3 0 {name=l28 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 220 0 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 270 1 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 170 3 0 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1040 220 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 270 1 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 220 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 170 3 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1440 270 1 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 3 0 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} -40 440 0 0 {name=l39 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 490 1 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 440 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 390 3 0 {name=l42 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 320 440 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 490 1 0 {name=l44 sig_type=std_logic lab=rs}
C {lab_pin.sym} 400 440 2 0 {name=l45 sig_type=std_logic lab=vss}
T {bias leg, about 2 uA} -60 60 0 0 0.2 0.2 {}
T {350 kohm} 300 60 0 0 0.2 0.2 {}
T {enable switch} 660 60 0 0 0.2 0.2 {}
T {holds the tail off while disabled} 1020 60 0 0 0.2 0.2 {}
T {2 uA tail} 1380 60 0 0 0.2 0.2 {}
T {large pair, offset under 0.5 mV sigma} -60 280 0 0 0.2 0.2 {}
T {sense is joined to rs at the trim resistor} 300 280 0 0 0.2 0.2 {}
T {long load, low gm and flicker noise} 660 280 0 0 0.2 0.2 {}
T {1 pF dominant pole, loop unity gain near 1.1 MHz} 1380 280 0 0 0.2 0.2 {}
T {follower off while disabled} -60 500 0 0 0.2 0.2 {}
T {follower, weak inversion keeps vgs low} 300 500 0 0 0.2 0.2 {}
