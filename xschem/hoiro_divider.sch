v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO divider} -200 -1280 0 0 0.5 0.5 {}
N 20 30 20 50 {lab=top}
N -20 0 -40 0 {lab=en_b}
N 20 -30 20 -50 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 360 30 360 50 {lab=vth}
N 360 -30 360 -50 {lab=top}
N 340 0 320 0 {lab=vss}
N 720 30 720 50 {lab=m0}
N 720 -30 720 -50 {lab=vth}
N 700 0 680 0 {lab=vss}
N 1080 30 1080 50 {lab=m1}
N 1080 -30 1080 -50 {lab=m0}
N 1060 0 1040 0 {lab=vss}
N 1460 -30 1460 -50 {lab=m0}
N 1420 0 1400 0 {lab=t6}
N 1460 30 1460 50 {lab=m1}
N 1460 0 1480 0 {lab=vss}
N 0 250 0 270 {lab=m2}
N 0 190 0 170 {lab=m1}
N -20 220 -40 220 {lab=vss}
N 380 190 380 170 {lab=m1}
N 340 220 320 220 {lab=t5}
N 380 250 380 270 {lab=m2}
N 380 220 400 220 {lab=vss}
N 720 250 720 270 {lab=m3}
N 720 190 720 170 {lab=m2}
N 700 220 680 220 {lab=vss}
N 1100 190 1100 170 {lab=m2}
N 1060 220 1040 220 {lab=t4}
N 1100 250 1100 270 {lab=m3}
N 1100 220 1120 220 {lab=vss}
N 1440 250 1440 270 {lab=m4}
N 1440 190 1440 170 {lab=m3}
N 1420 220 1400 220 {lab=vss}
N 20 410 20 390 {lab=m3}
N -20 440 -40 440 {lab=t3}
N 20 470 20 490 {lab=m4}
N 20 440 40 440 {lab=vss}
N 360 470 360 490 {lab=m5}
N 360 410 360 390 {lab=m4}
N 340 440 320 440 {lab=vss}
N 740 410 740 390 {lab=m4}
N 700 440 680 440 {lab=t2}
N 740 470 740 490 {lab=m5}
N 740 440 760 440 {lab=vss}
N 1080 470 1080 490 {lab=m6}
N 1080 410 1080 390 {lab=m5}
N 1060 440 1040 440 {lab=vss}
N 1460 410 1460 390 {lab=m5}
N 1420 440 1400 440 {lab=t1}
N 1460 470 1460 490 {lab=m6}
N 1460 440 1480 440 {lab=vss}
N 0 690 0 710 {lab=vi}
N 0 630 0 610 {lab=m6}
N -20 660 -40 660 {lab=vss}
N 380 630 380 610 {lab=m6}
N 340 660 320 660 {lab=t0}
N 380 690 380 710 {lab=vi}
N 380 660 400 660 {lab=vss}
N 720 690 720 710 {lab=n1}
N 720 630 720 610 {lab=vi}
N 700 660 680 660 {lab=vss}
N 1100 630 1100 610 {lab=vi}
N 1060 660 1040 660 {lab=tb6}
N 1100 690 1100 710 {lab=n1}
N 1100 660 1120 660 {lab=vss}
N 1440 690 1440 710 {lab=n2}
N 1440 630 1440 610 {lab=n1}
N 1420 660 1400 660 {lab=vss}
N 20 850 20 830 {lab=n1}
N -20 880 -40 880 {lab=tb5}
N 20 910 20 930 {lab=n2}
N 20 880 40 880 {lab=vss}
N 360 910 360 930 {lab=n3}
N 360 850 360 830 {lab=n2}
N 340 880 320 880 {lab=vss}
N 740 850 740 830 {lab=n2}
N 700 880 680 880 {lab=tb4}
N 740 910 740 930 {lab=n3}
N 740 880 760 880 {lab=vss}
N 1080 910 1080 930 {lab=n4}
N 1080 850 1080 830 {lab=n3}
N 1060 880 1040 880 {lab=vss}
N 1460 850 1460 830 {lab=n3}
N 1420 880 1400 880 {lab=tb3}
N 1460 910 1460 930 {lab=n4}
N 1460 880 1480 880 {lab=vss}
N 0 1130 0 1150 {lab=n5}
N 0 1070 0 1050 {lab=n4}
N -20 1100 -40 1100 {lab=vss}
N 380 1070 380 1050 {lab=n4}
N 340 1100 320 1100 {lab=tb2}
N 380 1130 380 1150 {lab=n5}
N 380 1100 400 1100 {lab=vss}
N 720 1130 720 1150 {lab=n6}
N 720 1070 720 1050 {lab=n5}
N 700 1100 680 1100 {lab=vss}
N 1100 1070 1100 1050 {lab=n5}
N 1060 1100 1040 1100 {lab=tb1}
N 1100 1130 1100 1150 {lab=n6}
N 1100 1100 1120 1100 {lab=vss}
N 1440 1130 1440 1150 {lab=n7}
N 1440 1070 1440 1050 {lab=n6}
N 1420 1100 1400 1100 {lab=vss}
N 20 1290 20 1270 {lab=n6}
N -20 1320 -40 1320 {lab=tb0}
N 20 1350 20 1370 {lab=n7}
N 20 1320 40 1320 {lab=vss}
N 360 1350 360 1370 {lab=vss}
N 360 1290 360 1270 {lab=n7}
N 340 1320 320 1320 {lab=vss}
N 720 1290 720 1270 {lab=vth}
N 720 1350 720 1370 {lab=vss}
N 1080 1290 1080 1270 {lab=vi}
N 1080 1350 1080 1370 {lab=vss}
C {iopin.sym} -200 -1160 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 -1120 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -1080 0 0 {name=p3 lab=en_b sim_pinnumber=3}
C {ipin.sym} -200 -1040 0 0 {name=p4 lab=t0 sim_pinnumber=4}
C {ipin.sym} -200 -1000 0 0 {name=p5 lab=t1 sim_pinnumber=5}
C {ipin.sym} -200 -960 0 0 {name=p6 lab=t2 sim_pinnumber=6}
C {ipin.sym} -200 -920 0 0 {name=p7 lab=t3 sim_pinnumber=7}
C {ipin.sym} -200 -880 0 0 {name=p8 lab=t4 sim_pinnumber=8}
C {ipin.sym} -200 -840 0 0 {name=p9 lab=t5 sim_pinnumber=9}
C {ipin.sym} -200 -800 0 0 {name=p10 lab=t6 sim_pinnumber=10}
C {ipin.sym} -200 -760 0 0 {name=p11 lab=tb0 sim_pinnumber=11}
C {ipin.sym} -200 -720 0 0 {name=p12 lab=tb1 sim_pinnumber=12}
C {ipin.sym} -200 -680 0 0 {name=p13 lab=tb2 sim_pinnumber=13}
C {ipin.sym} -200 -640 0 0 {name=p14 lab=tb3 sim_pinnumber=14}
C {ipin.sym} -200 -600 0 0 {name=p15 lab=tb4 sim_pinnumber=15}
C {ipin.sym} -200 -560 0 0 {name=p16 lab=tb5 sim_pinnumber=16}
C {ipin.sym} -200 -520 0 0 {name=p17 lab=tb6 sim_pinnumber=17}
C {opin.sym} -200 -480 0 0 {name=p18 lab=vth sim_pinnumber=18}
C {opin.sym} -200 -440 0 0 {name=p19 lab=vi sim_pinnumber=19}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mhdr L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=Rrtop W=1 L=1160.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=Rrmid W=1 L=139.38 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_generic_nd.sym} 1080 0 0 0 {name=Rb6 W=1.5 L=51.61 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Msb6 L=0.15 W=4.9 nf=1 mult=1 ad=1.421 pd=10.38 as=1.421 ps=10.38 nrd=0.05918 nrs=0.05918 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 0 220 0 0 {name=Rb5 W=1.5 L=25.8 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=Msb5 L=0.15 W=9.8 nf=2 mult=1 ad=1.421 pd=10.38 as=2.842 ps=20.76 nrd=0.02959 nrs=0.02959 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 720 220 0 0 {name=Rb4 W=1.5 L=12.9 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=Msb4 L=0.15 W=19.6 nf=4 mult=1 ad=2.842 pd=20.76 as=4.263 ps=31.14 nrd=0.0148 nrs=0.0148 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 1440 220 0 0 {name=Rb3 W=1.5 L=6.451 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Msb3 L=0.15 W=39.2 nf=8 mult=1 ad=5.684 pd=41.52 as=7.105 ps=51.9 nrd=0.007398 nrs=0.007398 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 360 440 0 0 {name=Rb2 W=1.5 L=3.226 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=Msb2 L=0.15 W=78.4 nf=16 mult=1 ad=11.37 pd=83.04 as=12.79 ps=93.42 nrd=0.003699 nrs=0.003699 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 1080 440 0 0 {name=Rb1 W=1.5 L=1.613 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Msb1 L=0.15 W=156.8 nf=32 mult=1 ad=22.74 pd=166.1 as=24.16 ps=176.5 nrd=0.001849 nrs=0.001849 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 0 660 0 0 {name=Rb0 W=1.5 L=0.8064 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=Msb0 L=0.15 W=313.6 nf=64 mult=1 ad=45.47 pd=332.2 as=46.89 ps=342.5 nrd=0.0009247 nrs=0.0009247 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 720 660 0 0 {name=Ra6 W=1.5 L=51.61 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=Msa6 L=0.15 W=4.9 nf=1 mult=1 ad=1.421 pd=10.38 as=1.421 ps=10.38 nrd=0.05918 nrs=0.05918 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 1440 660 0 0 {name=Ra5 W=1.5 L=25.8 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Msa5 L=0.15 W=9.8 nf=2 mult=1 ad=1.421 pd=10.38 as=2.842 ps=20.76 nrd=0.02959 nrs=0.02959 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 360 880 0 0 {name=Ra4 W=1.5 L=12.9 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=Msa4 L=0.15 W=19.6 nf=4 mult=1 ad=2.842 pd=20.76 as=4.263 ps=31.14 nrd=0.0148 nrs=0.0148 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 1080 880 0 0 {name=Ra3 W=1.5 L=6.451 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=Msa3 L=0.15 W=39.2 nf=8 mult=1 ad=5.684 pd=41.52 as=7.105 ps=51.9 nrd=0.007398 nrs=0.007398 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 0 1100 0 0 {name=Ra2 W=1.5 L=3.226 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=Msa2 L=0.15 W=78.4 nf=16 mult=1 ad=11.37 pd=83.04 as=12.79 ps=93.42 nrd=0.003699 nrs=0.003699 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 720 1100 0 0 {name=Ra1 W=1.5 L=1.613 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=Msa1 L=0.15 W=156.8 nf=32 mult=1 ad=22.74 pd=166.1 as=24.16 ps=176.5 nrd=0.001849 nrs=0.001849 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 1440 1100 0 0 {name=Ra0 W=1.5 L=0.8064 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Msa0 L=0.15 W=313.6 nf=64 mult=1 ad=45.47 pd=332.2 as=46.89 ps=342.5 nrd=0.0009247 nrs=0.0009247 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 360 1320 0 0 {name=Rafix W=1.5 L=229.8 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1320 0 0 {name=Ccth model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1320 0 0 {name=Ccvi model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 50 1 0 {name=l5 sig_type=std_logic lab=vth}
C {lab_pin.sym} 360 -50 3 0 {name=l6 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 50 1 0 {name=l8 sig_type=std_logic lab=m0}
C {lab_pin.sym} 720 -50 3 0 {name=l9 sig_type=std_logic lab=vth}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 50 1 0 {name=l11 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1080 -50 3 0 {name=l12 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1040 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -50 3 0 {name=l14 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1400 0 0 0 {name=l15 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1460 50 1 0 {name=l16 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1480 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 270 1 0 {name=l18 sig_type=std_logic lab=m2}
C {lab_pin.sym} 0 170 3 0 {name=l19 sig_type=std_logic lab=m1}
C {lab_pin.sym} -40 220 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 170 3 0 {name=l21 sig_type=std_logic lab=m1}
C {lab_pin.sym} 320 220 0 0 {name=l22 sig_type=std_logic lab=t5}
C {lab_pin.sym} 380 270 1 0 {name=l23 sig_type=std_logic lab=m2}
C {lab_pin.sym} 400 220 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 270 1 0 {name=l25 sig_type=std_logic lab=m3}
C {lab_pin.sym} 720 170 3 0 {name=l26 sig_type=std_logic lab=m2}
C {lab_pin.sym} 680 220 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 170 3 0 {name=l28 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1040 220 0 0 {name=l29 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1100 270 1 0 {name=l30 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1120 220 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 270 1 0 {name=l32 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1440 170 3 0 {name=l33 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1400 220 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 3 0 {name=l35 sig_type=std_logic lab=m3}
C {lab_pin.sym} -40 440 0 0 {name=l36 sig_type=std_logic lab=t3}
C {lab_pin.sym} 20 490 1 0 {name=l37 sig_type=std_logic lab=m4}
C {lab_pin.sym} 40 440 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 490 1 0 {name=l39 sig_type=std_logic lab=m5}
C {lab_pin.sym} 360 390 3 0 {name=l40 sig_type=std_logic lab=m4}
C {lab_pin.sym} 320 440 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 390 3 0 {name=l42 sig_type=std_logic lab=m4}
C {lab_pin.sym} 680 440 0 0 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 740 490 1 0 {name=l44 sig_type=std_logic lab=m5}
C {lab_pin.sym} 760 440 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 490 1 0 {name=l46 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1080 390 3 0 {name=l47 sig_type=std_logic lab=m5}
C {lab_pin.sym} 1040 440 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 390 3 0 {name=l49 sig_type=std_logic lab=m5}
C {lab_pin.sym} 1400 440 0 0 {name=l50 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1460 490 1 0 {name=l51 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1480 440 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 710 1 0 {name=l53 sig_type=std_logic lab=vi}
C {lab_pin.sym} 0 610 3 0 {name=l54 sig_type=std_logic lab=m6}
C {lab_pin.sym} -40 660 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 610 3 0 {name=l56 sig_type=std_logic lab=m6}
C {lab_pin.sym} 320 660 0 0 {name=l57 sig_type=std_logic lab=t0}
C {lab_pin.sym} 380 710 1 0 {name=l58 sig_type=std_logic lab=vi}
C {lab_pin.sym} 400 660 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 710 1 0 {name=l60 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 610 3 0 {name=l61 sig_type=std_logic lab=vi}
C {lab_pin.sym} 680 660 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 610 3 0 {name=l63 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1040 660 0 0 {name=l64 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 1100 710 1 0 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 660 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 710 1 0 {name=l67 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1440 610 3 0 {name=l68 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1400 660 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 830 3 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} -40 880 0 0 {name=l71 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 20 930 1 0 {name=l72 sig_type=std_logic lab=n2}
C {lab_pin.sym} 40 880 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 930 1 0 {name=l74 sig_type=std_logic lab=n3}
C {lab_pin.sym} 360 830 3 0 {name=l75 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 880 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 830 3 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 680 880 0 0 {name=l78 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 740 930 1 0 {name=l79 sig_type=std_logic lab=n3}
C {lab_pin.sym} 760 880 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 930 1 0 {name=l81 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1080 830 3 0 {name=l82 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1040 880 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 830 3 0 {name=l84 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1400 880 0 0 {name=l85 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1460 930 1 0 {name=l86 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1480 880 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1150 1 0 {name=l88 sig_type=std_logic lab=n5}
C {lab_pin.sym} 0 1050 3 0 {name=l89 sig_type=std_logic lab=n4}
C {lab_pin.sym} -40 1100 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1050 3 0 {name=l91 sig_type=std_logic lab=n4}
C {lab_pin.sym} 320 1100 0 0 {name=l92 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 380 1150 1 0 {name=l93 sig_type=std_logic lab=n5}
C {lab_pin.sym} 400 1100 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1150 1 0 {name=l95 sig_type=std_logic lab=n6}
C {lab_pin.sym} 720 1050 3 0 {name=l96 sig_type=std_logic lab=n5}
C {lab_pin.sym} 680 1100 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1050 3 0 {name=l98 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1040 1100 0 0 {name=l99 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1100 1150 1 0 {name=l100 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1120 1100 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1150 1 0 {name=l102 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1440 1050 3 0 {name=l103 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1400 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1270 3 0 {name=l105 sig_type=std_logic lab=n6}
C {lab_pin.sym} -40 1320 0 0 {name=l106 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 20 1370 1 0 {name=l107 sig_type=std_logic lab=n7}
C {lab_pin.sym} 40 1320 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1370 1 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1270 3 0 {name=l110 sig_type=std_logic lab=n7}
C {lab_pin.sym} 320 1320 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1270 3 0 {name=l112 sig_type=std_logic lab=vth}
C {lab_pin.sym} 720 1370 1 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1270 3 0 {name=l114 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1080 1370 1 0 {name=l115 sig_type=std_logic lab=vss}
T {power-down header, Ron far below 0.38 Mohm} -60 60 0 0 0.2 0.2 {}
T {sets 4 uA and vth = 0.16 vdd} 300 60 0 0 0.2 0.2 {}
T {0.635 of the string below vth, balances the drift at both ends} 660 60 0 0 0.2 0.2 {}
T {64 u, u = 63.8 ohm, 1.5 um wide to track the poly corners} 1020 60 0 0 0.2 0.2 {}
T {Ron near 0.04 of its segment, small at codes far from 64} 1380 60 0 0 0.2 0.2 {}
T {32 u} -60 280 0 0 0.2 0.2 {}
T {equal fingers, so Ron scales with the segment} 300 280 0 0 0.2 0.2 {}
T {16 u} 660 280 0 0 0.2 0.2 {}
T {8 u} 1380 280 0 0 0.2 0.2 {}
T {4 u} 300 500 0 0 0.2 0.2 {}
T {2 u} 1020 500 0 0 0.2 0.2 {}
T {1 u} -60 720 0 0 0.2 0.2 {}
T {sliding section below vi, code u} 660 720 0 0 0.2 0.2 {}
T {285 u, the constant a of the trim law} 300 1380 0 0 0.2 0.2 {}
T {0.5 pF, filters divider noise near 5 MHz} 660 1380 0 0 0.2 0.2 {}
T {0.5 pF} 1020 1380 0 0 0.2 0.2 {}
