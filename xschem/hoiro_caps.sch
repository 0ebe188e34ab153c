v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO caps} -200 -720 0 0 0.5 0.5 {}
N 0 -30 0 -50 {lab=vc1}
N 0 30 0 50 {lab=vss}
N 360 -30 360 -50 {lab=vc2}
N 360 30 360 50 {lab=vss}
N 740 -30 740 -50 {lab=vc1}
N 700 0 680 0 {lab=rst1}
N 740 30 740 50 {lab=vss}
N 740 0 760 0 {lab=vss}
N 1100 -30 1100 -50 {lab=vc2}
N 1060 0 1040 0 {lab=rst2}
N 1100 30 1100 50 {lab=vss}
N 1100 0 1120 0 {lab=vss}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vss sim_pinnumber=1}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vc1 sim_pinnumber=2}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=vc2 sim_pinnumber=3}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=rst1 sim_pinnumber=4}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=rst2 sim_pinnumber=5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=63.2 L=63.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Cc2 model=cap_mim_m3_1 W=63.2 L=63.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mr1 L=0.15 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=Mr2 L=0.15 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -50 3 0 {name=l1 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 0 50 1 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -50 3 0 {name=l3 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 360 50 1 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -50 3 0 {name=l5 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 740 50 1 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -50 3 0 {name=l9 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 1040 0 0 0 {name=l10 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1100 50 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {8 pF timing capacitor, large C keeps the ramp's shot noise low} -60 60 0 0 0.2 0.2 {}
T {8 pF timing capacitor} 300 60 0 0 0.2 0.2 {}
T {Ron 30 ohm, I Ron under 0.2 mV} 660 60 0 0 0.2 0.2 {}
