v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO v2i} -600 -1020 0 0 0.5 0.5 {}
N -440 -420 -280 -420 {}
N -280 -420 -120 -420 {}
N -120 -420 220 -420 {}
N 220 -420 760 -420 {}
N 760 -420 1120 -420 {}
N 1120 -420 1320 -420 {}
N -440 380 -280 380 {}
N -280 380 20 380 {}
N 20 380 280 380 {}
N 280 380 420 380 {}
N 420 380 600 380 {}
N 600 380 740 380 {}
N 740 380 760 380 {}
N 760 380 1120 380 {}
N 1120 380 1320 380 {}
N -280 -330 -280 -420 {}
N -280 -300 -260 -300 {}
N -320 -300 -340 -300 {}
N -340 -300 -340 -240 {}
N -340 -240 -280 -240 {}
N -280 -270 -280 -240 {}
N -280 -240 -280 -200 {}
N -280 -200 -280 -170 {}
N -300 -140 -320 -140 {}
N -280 70 -280 210 {}
N -320 240 -340 240 {}
N -280 240 -260 240 {}
N -280 270 -280 380 {}
N -120 -330 -120 -420 {}
N -120 -300 -100 -300 {}
N -160 -300 -180 -300 {}
N -120 -270 -120 -240 {}
N -120 -240 -280 -240 {}
N 220 -370 220 -420 {}
N 220 -340 240 -340 {}
N 180 -340 140 -340 {}
N 140 -340 140 -240 {}
N 140 -240 -120 -240 {}
N 220 -310 220 -260 {}
N 20 -260 60 -260 {}
N 60 -260 220 -260 {}
N 220 -260 420 -260 {}
N 420 -260 460 -260 {}
N 20 -260 20 -210 {}
N 420 -260 420 -210 {}
N 20 -180 60 -180 {}
N 60 -180 60 -260 {}
N 420 -180 460 -180 {}
N 460 -180 460 -260 {}
N -20 -180 -40 -180 {}
N 380 -180 360 -180 {}
N 20 -150 20 160 {}
N 20 160 20 230 {}
N 420 -150 420 60 {}
N 420 60 420 160 {}
N 420 160 420 230 {}
N 20 160 120 160 {}
N 120 160 200 160 {}
N 200 160 200 200 {}
N -20 260 -40 260 {}
N -40 260 -40 200 {}
N -40 200 200 200 {}
N 200 200 280 200 {}
N 280 200 360 200 {}
N 360 200 360 260 {}
N 360 260 380 260 {}
N 20 290 20 380 {}
N 420 290 420 380 {}
N 20 260 40 260 {}
N 420 260 440 260 {}
N 420 60 520 60 {}
N 520 60 600 60 {}
N 600 60 600 170 {}
N 600 230 600 380 {}
N 600 60 740 60 {}
N 740 60 740 170 {}
N 700 200 690 200 {}
N 690 200 690 290 {}
N 740 200 760 200 {}
N 740 230 740 380 {}
N 740 60 880 60 {}
N 880 60 880 60 {}
N 920 30 920 10 {}
N 920 10 920 -50 {}
N 920 90 920 110 {}
N 920 60 940 60 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=en sim_pinnumber=1}
C {ipin.sym} -600 -860 0 0 {name=p2 lab=en_b sim_pinnumber=2}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=vi sim_pinnumber=3}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=sense sim_pinnumber=4}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=rs sim_pinnumber=7}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=pcas sim_pinnumber=8}
C {lab_pin.sym} -440 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 380 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=Mbd L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -300 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} -280 -140 0 0 {name=Rrb0 L=378.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -280 -80 0 0 {name=Rrb1 L=378.6 model=res_high_po_1p41 spiceprefix=X mult=1}
N -300 -80 -320 -80 {}
C {lab_pin.sym} -320 -80 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -280 -20 0 0 {name=Rrb2 L=378.6 model=res_high_po_1p41 spiceprefix=X mult=1}
N -300 -20 -320 -20 {}
C {lab_pin.sym} -320 -20 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -280 40 0 0 {name=Rrb3 L=378.6 model=res_high_po_1p41 spiceprefix=X mult=1}
N -300 40 -320 40 {}
C {lab_pin.sym} -320 40 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -140 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=Mbsw L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 140 0 0 {name=l5 sig_type=std_logic lab=nbr}
C {lab_pin.sym} -340 240 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -260 240 2 0 {name=l7 sig_type=std_logic lab=vss}
T {350 kohm, bias leg near 2.4 uA:} -620 -100 0 0 0.2 0.2 {}
T {four res_high_po 1.41/378.6 um} -620 -80 0 0 0.2 0.2 {}
T {enable switch} -250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -300 0 0 {name=Mbpu L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -300 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -300 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} -200 -240 3 0 {name=l10 sig_type=std_logic lab=nb}
T {tail off while disabled} -200 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=Mtail L=2 W=44 nf=4 mult=1 ad=6.38 pd=45.16 as=9.57 ps=67.74 nrd=0.00659091 nrs=0.00659091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -340 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -260 3 0 {name=l12 sig_type=std_logic lab=cs}
T {44/2 um, 10 uA at tt: pair gm over four times the old} 320 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=Min1 L=2 W=160 nf=8 mult=1 ad=23.2 pd=162.32 as=29 ps=202.9 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=Min2 L=2 W=160 nf=8 mult=1 ad=23.2 pd=162.32 as=29 ps=202.9 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -180 0 0 {name=l13 sig_type=std_logic lab=vi}
C {lab_pin.sym} 360 -180 0 0 {name=l14 sig_type=std_logic lab=sense}
T {160/2 um, weak inversion near 5 uA, gm/I 17 /V} -140 -120 0 0 0.2 0.2 {}
T {sense is joined to rs at the trim resistor} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mld1 L=16 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mld2 L=16 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 40 260 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 2 0 {name=l17 sig_type=std_logic lab=vss}
T {24/16 um: the W/L and gm of 12/8 um, 0.67 of the pair's; four times the area halves their offset, which vi does not scale with over supply} -160 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 60 3 0 {name=l18 sig_type=std_logic lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Ccc model=cap_mim_m3_1 W=24.5 L=24.5 MF=2 spiceprefix=X}
T {Ccc 2 x 1.2 pF and Ckg 1.8 pF: 4.3 pF on the follower gate against the slower d1 pole} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Mgpd L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 690 290 1 0 {name=l19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 760 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {follower off while disabled} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=Mfol L=1 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 10 3 0 {name=l21 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 920 110 1 0 {name=l22 sig_type=std_logic lab=rs}
C {lab_pin.sym} 940 60 2 0 {name=l23 sig_type=std_logic lab=vss}
T {20/1 um, its gate sits near d1, low systematic offset} 940 100 0 0 0.2 0.2 {}
T {start-up: kicks while en rises, no current in either state} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=Mk1p L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=Mk1n L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=Mk2p L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=Mk2n L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -330 1120 -420 {}
N 1120 -270 1120 -240 {}
N 1120 -240 1120 -210 {}
N 1120 -150 1120 380 {}
N 1320 -330 1320 -420 {}
N 1320 -270 1320 -240 {}
N 1320 -240 1320 -210 {}
N 1320 -150 1320 380 {}
N 1120 -300 1140 -300 {}
N 1120 -180 1140 -180 {}
N 1320 -300 1340 -300 {}
N 1320 -180 1340 -180 {}
C {lab_pin.sym} 1140 -300 2 0 {name=lk1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -180 2 0 {name=lk2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -300 2 0 {name=lk3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -180 2 0 {name=lk4 sig_type=std_logic lab=vss}
N 1080 -300 1060 -300 {}
N 1060 -300 1060 -240 {}
N 1060 -240 1060 -180 {}
N 1060 -180 1080 -180 {}
N 1060 -240 1040 -240 {}
C {lab_pin.sym} 1040 -240 0 0 {name=lk5 sig_type=std_logic lab=en}
N 1280 -300 1260 -300 {}
N 1260 -300 1260 -240 {}
N 1260 -240 1260 -180 {}
N 1260 -180 1280 -180 {}
N 1120 -240 1190 -240 {}
N 1190 -240 1260 -240 {}
C {lab_pin.sym} 1190 -240 3 0 {name=lk6 sig_type=std_logic lab=enk_b}
N 1320 -240 1380 -240 {}
C {lab_pin.sym} 1380 -240 2 0 {name=lk7 sig_type=std_logic lab=enk}
T {2/0.5 and 1/0.5 um: edges of about 10 ns into 3 pF, little leakage at 125 C} 1040 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 -300 0 0 {name=Cknb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -460 -270 -460 -240 {}
N -460 -240 -340 -240 {}
N -460 -330 -460 -350 {}
C {lab_pin.sym} -460 -350 3 0 {name=lk8 sig_type=std_logic lab=enk_b}
T {Cknb 1 pF: nb near its level in 50 ns} -640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 100 0 0 {name=Ckd model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 120 130 120 160 {}
N 120 70 120 50 {}
C {lab_pin.sym} 120 50 3 0 {name=lk9 sig_type=std_logic lab=enk}
T {1.2 pF: d1 near its level} 230 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=Mdpd L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 270 280 200 {}
N 280 330 280 380 {}
N 280 300 300 300 {}
C {lab_pin.sym} 300 300 2 0 {name=lk10 sig_type=std_logic lab=vss}
N 240 300 220 300 {}
C {lab_pin.sym} 220 300 0 0 {name=lk11 sig_type=std_logic lab=en_b}
T {d1 at 0 while disabled} 300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -20 0 0 {name=Ckg model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 520 10 520 60 {}
N 520 -50 520 -70 {}
C {lab_pin.sym} 520 -70 3 0 {name=lk12 sig_type=std_logic lab=enk}
T {Ckg lifts the gate to about 0.4 vdd at enable} 480 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -80 0 0 {name=Ckp model=cap_mim_m3_1 W=27 L=27 MF=2 spiceprefix=X}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 3 0 {name=lk13 sig_type=std_logic lab=enk_b}
T {2 x 1.5 pF: pcas and pbias from vdd to about 0.35 vdd} 980 -30 0 0 0.2 0.2 {}
