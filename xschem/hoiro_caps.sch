v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO timing capacitors with coarse select} -200 -520 0 0 0.5 0.5 {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=rst1 sim_pinnumber=1}
C {ipin.sym} -200 -410 0 0 {name=p2 lab=rst2 sim_pinnumber=2}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {iopin.sym} -200 -350 0 0 {name=p4 lab=vc1 sim_pinnumber=4}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vc2 sim_pinnumber=5}
C {ipin.sym} -200 -290 0 0 {name=p6 lab=coarse0 sim_pinnumber=6}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=coarse1 sim_pinnumber=7}
N 20 -200 580 -200 {lab=vc1}
N 20 80 580 80 {lab=vss}
C {lab_pin.sym} 580 -200 2 0 {name=l1a sig_type=std_logic lab=vc1}
C {lab_pin.sym} 580 80 2 0 {name=l1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=Mr1 L=0.15 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -200 20 -90 {lab=vc1}
N 20 -30 20 80 {lab=vss}
N 20 -60 60 -60 {lab=vss}
N 60 -60 60 80 {lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l1c sig_type=std_logic lab=rst1}
T {32/0.15, Ron 30 ohm:} -60 100 0 0 0.2 0.2 {}
T {I Ron under 0.2 mV} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -60 0 0 {name=Cf1 model=cap_mim_m3_1 W=26.8 L=26.8 MF=4 spiceprefix=X}
N 180 -200 180 -90 {lab=vc1}
N 180 -30 180 80 {lab=vss}
T {5.8 pF fixed, four 26.8 um} 130 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -120 0 0 {name=Cu10 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
N 340 -200 340 -150 {lab=vc1}
N 340 -90 340 -30 {lab=x10}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Ms10 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 30 340 80 {lab=vss}
N 340 0 370 0 {lab=vss}
N 370 0 370 80 {lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l1d0 sig_type=std_logic lab=coarse0}
T {1.6 pF unit, 28.15 um} 300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -120 0 0 {name=Cu11 model=cap_mim_m3_1 W=29.85 L=29.85 MF=2 spiceprefix=X}
N 500 -200 500 -150 {lab=vc1}
N 500 -90 500 -30 {lab=x11}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Ms11 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 30 500 80 {lab=vss}
N 500 0 530 0 {lab=vss}
N 530 0 530 80 {lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l1d1 sig_type=std_logic lab=coarse1}
T {3.6 pF, two 29.85 um} 460 100 0 0 0.2 0.2 {}
T {8/0.15 switches, Ron near 60 ohm, lag under 0.1 mV} 300 120 0 0 0.2 0.2 {}
N 820 -200 1380 -200 {lab=vc2}
N 820 80 1380 80 {lab=vss}
C {lab_pin.sym} 1380 -200 2 0 {name=l2a sig_type=std_logic lab=vc2}
C {lab_pin.sym} 1380 80 2 0 {name=l2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=Mr2 L=0.15 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -200 820 -90 {lab=vc2}
N 820 -30 820 80 {lab=vss}
N 820 -60 860 -60 {lab=vss}
N 860 -60 860 80 {lab=vss}
C {lab_pin.sym} 780 -60 0 0 {name=l2c sig_type=std_logic lab=rst2}
T {32/0.15, Ron 30 ohm:} 740 100 0 0 0.2 0.2 {}
T {I Ron under 0.2 mV} 740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -60 0 0 {name=Cf2 model=cap_mim_m3_1 W=26.8 L=26.8 MF=4 spiceprefix=X}
N 980 -200 980 -90 {lab=vc2}
N 980 -30 980 80 {lab=vss}
T {5.8 pF fixed, four 26.8 um} 930 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -120 0 0 {name=Cu20 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
N 1140 -200 1140 -150 {lab=vc2}
N 1140 -90 1140 -30 {lab=x20}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=Ms20 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 30 1140 80 {lab=vss}
N 1140 0 1170 0 {lab=vss}
N 1170 0 1170 80 {lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l2d0 sig_type=std_logic lab=coarse0}
T {1.6 pF unit, 28.15 um} 1100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -120 0 0 {name=Cu21 model=cap_mim_m3_1 W=29.85 L=29.85 MF=2 spiceprefix=X}
N 1300 -200 1300 -150 {lab=vc2}
N 1300 -90 1300 -30 {lab=x21}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Ms21 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 30 1300 80 {lab=vss}
N 1300 0 1330 0 {lab=vss}
N 1330 0 1330 80 {lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l2d1 sig_type=std_logic lab=coarse1}
T {3.6 pF, two 29.85 um} 1260 100 0 0 0.2 0.2 {}
T {8/0.15 switches, Ron near 60 ohm, lag under 0.1 mV} 1100 120 0 0 0.2 0.2 {}
