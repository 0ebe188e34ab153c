v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO logic} -400 -300 0 0 0.5 0.5 {}
N 140 -40 120 -40 {lab=cmp}
N 140 0 120 0 {lab=ready}
N 140 40 120 40 {lab=run}
N 260 0 340 0 {lab=clkint}
N 340 0 340 -20 {lab=clkint}
N 340 -20 430 -20 {lab=clkint}
N 430 0 400 0 {lab=qn}
N 430 20 400 20 {lab=run}
N 610 -20 640 -20 {lab=q}
N 610 0 640 0 {lab=qn}
N 140 280 120 280 {lab=q}
N 140 320 120 320 {lab=clkint}
N 260 300 340 300 {lab=u}
N 320 330 300 330 {lab=vss}
N 340 360 340 400 {lab=qrc}
N 340 400 460 400 {lab=qrc}
N 340 460 340 480 {lab=vss}
N 540 400 600 400 {lab=qw}
N 600 400 600 340 {lab=qw}
N 600 340 640 340 {lab=qw}
N 640 300 620 300 {lab=q}
N 760 320 780 320 {lab=ready}
N 80 680 60 680 {lab=q}
N 160 680 220 680 {lab=qd}
N 220 680 220 700 {lab=qd}
N 220 700 260 700 {lab=qd}
N 260 660 240 660 {lab=q}
N 380 680 400 680 {lab=sb}
N 560 660 540 660 {lab=sb}
N 560 700 540 700 {lab=run}
N 680 680 700 680 {lab=rst2}
N 80 860 60 860 {lab=qn}
N 160 860 220 860 {lab=qnd}
N 220 860 220 880 {lab=qnd}
N 220 880 260 880 {lab=qnd}
N 260 840 240 840 {lab=qn}
N 380 860 400 860 {lab=sa}
N 560 840 540 840 {lab=sa}
N 560 880 540 880 {lab=run}
N 680 860 700 860 {lab=rst1}
N 40 1100 20 1100 {lab=q}
N 120 1100 140 1100 {lab=pol}
N 280 1100 260 1100 {lab=qn}
N 360 1100 380 1100 {lab=polb}
N 520 1100 500 1100 {lab=q}
N 600 1100 620 1100 {lab=clk}
N 760 1100 740 1100 {lab=en}
N 840 1100 860 1100 {lab=en_b}
N 40 1320 20 1320 {lab=trim0}
N 120 1320 140 1320 {lab=t0}
N 40 1440 20 1440 {lab=trim0}
N 120 1440 140 1440 {lab=tb0}
N 280 1320 260 1320 {lab=trim1}
N 360 1320 380 1320 {lab=t1}
N 280 1440 260 1440 {lab=trim1}
N 360 1440 380 1440 {lab=tb1}
N 520 1320 500 1320 {lab=trim2}
N 600 1320 620 1320 {lab=t2}
N 520 1440 500 1440 {lab=trim2}
N 600 1440 620 1440 {lab=tb2}
N 760 1320 740 1320 {lab=trim3}
N 840 1320 860 1320 {lab=t3}
N 760 1440 740 1440 {lab=trim3}
N 840 1440 860 1440 {lab=tb3}
N 1000 1320 980 1320 {lab=trim4}
N 1080 1320 1100 1320 {lab=t4}
N 1000 1440 980 1440 {lab=trim4}
N 1080 1440 1100 1440 {lab=tb4}
N 1240 1320 1220 1320 {lab=trim5}
N 1320 1320 1340 1320 {lab=t5}
N 1240 1440 1220 1440 {lab=trim5}
N 1320 1440 1340 1440 {lab=tb5}
N 1480 1320 1460 1320 {lab=trim6}
N 1560 1320 1580 1320 {lab=t6}
N 1480 1440 1460 1440 {lab=trim6}
N 1560 1440 1580 1440 {lab=tb6}
C {iopin.sym} -360 -220 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -360 -180 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -360 -140 0 0 {name=p3 lab=en sim_pinnumber=3}
C {ipin.sym} -360 -100 0 0 {name=p4 lab=cmp sim_pinnumber=4}
C {ipin.sym} -360 -60 0 0 {name=p5 lab=trim0 sim_pinnumber=5}
C {ipin.sym} -360 -20 0 0 {name=p6 lab=trim1 sim_pinnumber=6}
C {ipin.sym} -360 20 0 0 {name=p7 lab=trim2 sim_pinnumber=7}
C {ipin.sym} -360 60 0 0 {name=p8 lab=trim3 sim_pinnumber=8}
C {ipin.sym} -360 100 0 0 {name=p9 lab=trim4 sim_pinnumber=9}
C {ipin.sym} -360 140 0 0 {name=p10 lab=trim5 sim_pinnumber=10}
C {ipin.sym} -360 180 0 0 {name=p11 lab=trim6 sim_pinnumber=11}
C {opin.sym} -360 220 0 0 {name=p12 lab=clk sim_pinnumber=12}
C {opin.sym} -360 260 0 0 {name=p13 lab=sa sim_pinnumber=13}
C {opin.sym} -360 300 0 0 {name=p14 lab=sb sim_pinnumber=14}
C {opin.sym} -360 340 0 0 {name=p15 lab=rst1 sim_pinnumber=15}
C {opin.sym} -360 380 0 0 {name=p16 lab=rst2 sim_pinnumber=16}
C {opin.sym} -360 420 0 0 {name=p17 lab=pol sim_pinnumber=17}
C {opin.sym} -360 460 0 0 {name=p18 lab=polb sim_pinnumber=18}
C {opin.sym} -360 500 0 0 {name=p19 lab=en_b sim_pinnumber=19}
C {opin.sym} -360 540 0 0 {name=p20 lab=t0 sim_pinnumber=20}
C {opin.sym} -360 580 0 0 {name=p21 lab=t1 sim_pinnumber=21}
C {opin.sym} -360 620 0 0 {name=p22 lab=t2 sim_pinnumber=22}
C {opin.sym} -360 660 0 0 {name=p23 lab=t3 sim_pinnumber=23}
C {opin.sym} -360 700 0 0 {name=p24 lab=t4 sim_pinnumber=24}
C {opin.sym} -360 740 0 0 {name=p25 lab=t5 sim_pinnumber=25}
C {opin.sym} -360 780 0 0 {name=p26 lab=t6 sim_pinnumber=26}
C {opin.sym} -360 820 0 0 {name=p27 lab=tb0 sim_pinnumber=27}
C {opin.sym} -360 860 0 0 {name=p28 lab=tb1 sim_pinnumber=28}
C {opin.sym} -360 900 0 0 {name=p29 lab=tb2 sim_pinnumber=29}
C {opin.sym} -360 940 0 0 {name=p30 lab=tb3 sim_pinnumber=30}
C {opin.sym} -360 980 0 0 {name=p31 lab=tb4 sim_pinnumber=31}
C {opin.sym} -360 1020 0 0 {name=p32 lab=tb5 sim_pinnumber=32}
C {opin.sym} -360 1060 0 0 {name=p33 lab=tb6 sim_pinnumber=33}
C {sky130_stdcells/and3_1.sym} 200 0 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 -40 0 0 {name=l1 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=ready}
C {lab_pin.sym} 120 40 0 0 {name=l2en sig_type=std_logic lab=run}
C {lab_pin.sym} 340 -20 3 0 {name=l3 sig_type=std_logic lab=clkint}
C {sky130_stdcells/dfrbp_1.sym} 520 0 0 0 {name=xff VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=qn}
C {lab_pin.sym} 400 20 0 0 {name=l5 sig_type=std_logic lab=run}
C {lab_pin.sym} 640 -20 2 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 0 2 0 {name=l7 sig_type=std_logic lab=qn}
C {sky130_stdcells/xor2_1.sym} 200 300 0 0 {name=xarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 280 0 0 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 320 0 0 {name=l9 sig_type=std_logic lab=clkint}
C {lab_pin.sym} 300 300 3 0 {name=l10 sig_type=std_logic lab=u}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 330 0 0 {name=Rrbl L=190 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 400 3 0 {name=l12 sig_type=std_logic lab=qrc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 430 0 0 {name=Ccbl model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 480 1 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 500 400 0 0 {name=xqw VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 400 1 0 {name=l14 sig_type=std_logic lab=qw}
C {sky130_stdcells/xnor2_1.sym} 700 320 0 0 {name=xrdy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 300 0 0 {name=l15 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 320 2 0 {name=l16 sig_type=std_logic lab=ready}
C {sky130_stdcells/dlygate4sd3_1.sym} 120 680 0 0 {name=xdq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 680 0 0 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 680 3 0 {name=l18 sig_type=std_logic lab=qd}
C {sky130_stdcells/and2_1.sym} 320 680 0 0 {name=xpsb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 660 0 0 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 680 2 0 {name=l20 sig_type=std_logic lab=sb}
C {sky130_stdcells/nand2_1.sym} 620 680 0 0 {name=xpr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 660 0 0 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} 540 700 0 0 {name=l22 sig_type=std_logic lab=run}
C {lab_pin.sym} 700 680 2 0 {name=l23 sig_type=std_logic lab=rst2}
C {sky130_stdcells/dlygate4sd3_1.sym} 120 860 0 0 {name=xdqn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 860 0 0 {name=l24 sig_type=std_logic lab=qn}
C {lab_pin.sym} 220 860 3 0 {name=l25 sig_type=std_logic lab=qnd}
C {sky130_stdcells/and2_1.sym} 320 860 0 0 {name=xpsa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 840 0 0 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} 400 860 2 0 {name=l27 sig_type=std_logic lab=sa}
C {sky130_stdcells/nand2_1.sym} 620 860 0 0 {name=xpr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 840 0 0 {name=l28 sig_type=std_logic lab=sa}
C {lab_pin.sym} 540 880 0 0 {name=l29 sig_type=std_logic lab=run}
C {lab_pin.sym} 700 860 2 0 {name=l30 sig_type=std_logic lab=rst1}
C {sky130_stdcells/buf_1.sym} 80 1100 0 0 {name=xbpol VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 20 1100 0 0 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 140 1100 2 0 {name=l32 sig_type=std_logic lab=pol}
C {sky130_stdcells/buf_1.sym} 320 1100 0 0 {name=xbpolb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1100 0 0 {name=l33 sig_type=std_logic lab=qn}
C {lab_pin.sym} 380 1100 2 0 {name=l34 sig_type=std_logic lab=polb}
C {sky130_stdcells/buf_2.sym} 560 1100 0 0 {name=xbclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 500 1100 0 0 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1100 2 0 {name=l36 sig_type=std_logic lab=clk}
C {sky130_stdcells/inv_1.sym} 800 1100 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1100 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 1100 2 0 {name=l38 sig_type=std_logic lab=en_b}
C {sky130_stdcells/buf_1.sym} 80 1320 0 0 {name=xbt0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 20 1320 0 0 {name=l39 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 140 1320 2 0 {name=l40 sig_type=std_logic lab=t0}
C {sky130_stdcells/inv_1.sym} 80 1440 0 0 {name=xit0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 20 1440 0 0 {name=l41 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 140 1440 2 0 {name=l42 sig_type=std_logic lab=tb0}
C {sky130_stdcells/buf_1.sym} 320 1320 0 0 {name=xbt1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1320 0 0 {name=l43 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 380 1320 2 0 {name=l44 sig_type=std_logic lab=t1}
C {sky130_stdcells/inv_1.sym} 320 1440 0 0 {name=xit1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1440 0 0 {name=l45 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 380 1440 2 0 {name=l46 sig_type=std_logic lab=tb1}
C {sky130_stdcells/buf_1.sym} 560 1320 0 0 {name=xbt2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 500 1320 0 0 {name=l47 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 1320 2 0 {name=l48 sig_type=std_logic lab=t2}
C {sky130_stdcells/inv_1.sym} 560 1440 0 0 {name=xit2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 500 1440 0 0 {name=l49 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 1440 2 0 {name=l50 sig_type=std_logic lab=tb2}
C {sky130_stdcells/buf_1.sym} 800 1320 0 0 {name=xbt3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1320 0 0 {name=l51 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 860 1320 2 0 {name=l52 sig_type=std_logic lab=t3}
C {sky130_stdcells/inv_1.sym} 800 1440 0 0 {name=xit3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1440 0 0 {name=l53 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 860 1440 2 0 {name=l54 sig_type=std_logic lab=tb3}
C {sky130_stdcells/buf_1.sym} 1040 1320 0 0 {name=xbt4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 1320 0 0 {name=l55 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1100 1320 2 0 {name=l56 sig_type=std_logic lab=t4}
C {sky130_stdcells/inv_1.sym} 1040 1440 0 0 {name=xit4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 1440 0 0 {name=l57 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1100 1440 2 0 {name=l58 sig_type=std_logic lab=tb4}
C {sky130_stdcells/buf_1.sym} 1280 1320 0 0 {name=xbt5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1220 1320 0 0 {name=l59 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1340 1320 2 0 {name=l60 sig_type=std_logic lab=t5}
C {sky130_stdcells/inv_1.sym} 1280 1440 0 0 {name=xit5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1220 1440 0 0 {name=l61 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1340 1440 2 0 {name=l62 sig_type=std_logic lab=tb5}
C {sky130_stdcells/buf_1.sym} 1520 1320 0 0 {name=xbt6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1320 0 0 {name=l63 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1580 1320 2 0 {name=l64 sig_type=std_logic lab=t6}
C {sky130_stdcells/inv_1.sym} 1520 1440 0 0 {name=xit6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1440 0 0 {name=l65 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1580 1440 2 0 {name=l66 sig_type=std_logic lab=tb6}
T {clock gating and toggle flip-flop} -40 -120 0 0 0.3 0.3 {}
T {clkint = cmp AND ready AND run: no free-running blanking loop while disabled} 80 60 0 0 0.2 0.2 {}
T {toggles on each clkint edge, cleared while run is low} 440 50 0 0 0.2 0.2 {}
T {blanking window started by the phase change} -40 180 0 0 0.3 0.3 {}
T {u = q XOR clkint} 120 350 0 0 0.2 0.2 {}
T {RC about 145 ns at tt} 380 500 0 0 0.2 0.2 {}
T {res_high_po 0.35/190 um, MIM 20x20 um} 380 520 0 0 0.2 0.2 {}
T {qw follows u 60 to 160 ns later} 440 440 0 0 0.2 0.2 {}
T {ready low while q and qw differ} 640 380 0 0 0.2 0.2 {}
T {phases and capacitor resets, break before make} -40 560 0 0 0.3 0.3 {}
T {switches close one delay gate after the phase change} 60 740 0 0 0.2 0.2 {}
T {C2 leaves reset when sb closes its inputs} 500 740 0 0 0.2 0.2 {}
T {switches open at once} 60 920 0 0 0.2 0.2 {}
T {C1 resets when sa has opened its inputs} 500 920 0 0 0.2 0.2 {}
T {phase and clock outputs} -40 1000 0 0 0.3 0.3 {}
T {trim code buffers} -40 1220 0 0 0.3 0.3 {}
N 1060 0 1140 0 {lab=en}
N 1120 30 1100 30 {lab=vss}
N 1140 60 1140 100 {lab=rdl}
N 1140 100 1220 100 {lab=rdl}
N 1220 100 1400 100 {lab=rdl}
N 1140 160 1140 180 {lab=vss}
N 1340 150 1340 100 {lab=rdl}
N 1300 180 1280 180 {lab=en_b}
N 1340 210 1340 230 {lab=vss}
N 1340 180 1420 180 {lab=vss}
N 1480 100 1540 100 {lab=run}
C {lab_pin.sym} 1060 0 0 0 {name=l150 sig_type=std_logic lab=en}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 30 0 0 {name=Rdl L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 30 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 130 0 0 {name=Cdl model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 180 1 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 100 3 0 {name=l153 sig_type=std_logic lab=rdl}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=Mdl L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 180 0 0 {name=l154 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1340 230 1 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 180 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 1440 100 0 0 {name=xrun VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 100 2 0 {name=l157 sig_type=std_logic lab=run}
T {start delay} 1000 -120 0 0 0.3 0.3 {}
T {the ramps and the flip-flop stay cleared until the bias has settled} 1000 -80 0 0 0.2 0.2 {}
T {Rdl 0.35/700 um, Cdl 30x30 um: run rises about 0.8 us after en at tt} 1000 280 0 0 0.2 0.2 {}
T {Mdl clears rdl at once when en falls} 1000 300 0 0 0.2 0.2 {}
