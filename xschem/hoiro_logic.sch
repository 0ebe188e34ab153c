v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOIRO logic} -200 -1840 0 0 0.5 0.5 {}
N -40 0 -60 0 {lab=en}
N 40 0 60 0 {lab=en_b}
N 300 -20 280 -20 {lab=cmp}
N 300 20 280 20 {lab=ready}
N 420 0 440 0 {lab=clkint}
N 630 -20 610 -20 {lab=clkint}
N 630 0 610 0 {lab=qn}
N 630 20 610 20 {lab=en}
N 810 -20 830 -20 {lab=q}
N 810 0 830 0 {lab=qn}
N 1080 30 1080 50 {lab=rc}
N 1080 -30 1080 -50 {lab=clkint}
N 1060 0 1040 0 {lab=vss}
N 1440 -30 1440 -50 {lab=rc}
N 1440 30 1440 50 {lab=vss}
N -40 220 -60 220 {lab=rc}
N 40 220 60 220 {lab=ready}
N 320 220 300 220 {lab=q}
N 400 220 420 220 {lab=qd}
N 680 220 660 220 {lab=qn}
N 760 220 780 220 {lab=qnd}
N 1020 200 1000 200 {lab=q}
N 1020 240 1000 240 {lab=qd}
N 1140 220 1160 220 {lab=sb}
N 1380 200 1360 200 {lab=qn}
N 1380 240 1360 240 {lab=qnd}
N 1500 220 1520 220 {lab=sa}
N -60 420 -80 420 {lab=sb}
N -60 460 -80 460 {lab=en_b}
N 60 440 80 440 {lab=rst1}
N 300 420 280 420 {lab=sa}
N 300 460 280 460 {lab=en_b}
N 420 440 440 440 {lab=rst2}
N 680 440 660 440 {lab=q}
N 760 440 780 440 {lab=pol}
N 1040 440 1020 440 {lab=qn}
N 1120 440 1140 440 {lab=polb}
N 1400 440 1380 440 {lab=q}
N 1480 440 1500 440 {lab=clk}
N -40 660 -60 660 {lab=trim0}
N 40 660 60 660 {lab=t0}
N 320 660 300 660 {lab=trim1}
N 400 660 420 660 {lab=t1}
N 680 660 660 660 {lab=trim2}
N 760 660 780 660 {lab=t2}
N 1040 660 1020 660 {lab=trim3}
N 1120 660 1140 660 {lab=t3}
N 1400 660 1380 660 {lab=trim4}
N 1480 660 1500 660 {lab=t4}
N -40 880 -60 880 {lab=trim5}
N 40 880 60 880 {lab=t5}
N 320 880 300 880 {lab=trim6}
N 400 880 420 880 {lab=t6}
N 680 880 660 880 {lab=trim0}
N 760 880 780 880 {lab=tb0}
N 1040 880 1020 880 {lab=trim1}
N 1120 880 1140 880 {lab=tb1}
N 1400 880 1380 880 {lab=trim2}
N 1480 880 1500 880 {lab=tb2}
N -40 1100 -60 1100 {lab=trim3}
N 40 1100 60 1100 {lab=tb3}
N 320 1100 300 1100 {lab=trim4}
N 400 1100 420 1100 {lab=tb4}
N 680 1100 660 1100 {lab=trim5}
N 760 1100 780 1100 {lab=tb5}
N 1040 1100 1020 1100 {lab=trim6}
N 1120 1100 1140 1100 {lab=tb6}
C {iopin.sym} -200 -1720 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 -1680 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -1640 0 0 {name=p3 lab=en sim_pinnumber=3}
C {ipin.sym} -200 -1600 0 0 {name=p4 lab=cmp sim_pinnumber=4}
C {ipin.sym} -200 -1560 0 0 {name=p5 lab=trim0 sim_pinnumber=5}
C {ipin.sym} -200 -1520 0 0 {name=p6 lab=trim1 sim_pinnumber=6}
C {ipin.sym} -200 -1480 0 0 {name=p7 lab=trim2 sim_pinnumber=7}
C {ipin.sym} -200 -1440 0 0 {name=p8 lab=trim3 sim_pinnumber=8}
C {ipin.sym} -200 -1400 0 0 {name=p9 lab=trim4 sim_pinnumber=9}
C {ipin.sym} -200 -1360 0 0 {name=p10 lab=trim5 sim_pinnumber=10}
C {ipin.sym} -200 -1320 0 0 {name=p11 lab=trim6 sim_pinnumber=11}
C {opin.sym} -200 -1280 0 0 {name=p12 lab=clk sim_pinnumber=12}
C {opin.sym} -200 -1240 0 0 {name=p13 lab=sa sim_pinnumber=13}
C {opin.sym} -200 -1200 0 0 {name=p14 lab=sb sim_pinnumber=14}
C {opin.sym} -200 -1160 0 0 {name=p15 lab=rst1 sim_pinnumber=15}
C {opin.sym} -200 -1120 0 0 {name=p16 lab=rst2 sim_pinnumber=16}
C {opin.sym} -200 -1080 0 0 {name=p17 lab=pol sim_pinnumber=17}
C {opin.sym} -200 -1040 0 0 {name=p18 lab=polb sim_pinnumber=18}
C {opin.sym} -200 -1000 0 0 {name=p19 lab=en_b sim_pinnumber=19}
C {opin.sym} -200 -960 0 0 {name=p20 lab=t0 sim_pinnumber=20}
C {opin.sym} -200 -920 0 0 {name=p21 lab=t1 sim_pinnumber=21}
C {opin.sym} -200 -880 0 0 {name=p22 lab=t2 sim_pinnumber=22}
C {opin.sym} -200 -840 0 0 {name=p23 lab=t3 sim_pinnumber=23}
C {opin.sym} -200 -800 0 0 {name=p24 lab=t4 sim_pinnumber=24}
C {opin.sym} -200 -760 0 0 {name=p25 lab=t5 sim_pinnumber=25}
C {opin.sym} -200 -720 0 0 {name=p26 lab=t6 sim_pinnumber=26}
C {opin.sym} -200 -680 0 0 {name=p27 lab=tb0 sim_pinnumber=27}
C {opin.sym} -200 -640 0 0 {name=p28 lab=tb1 sim_pinnumber=28}
C {opin.sym} -200 -600 0 0 {name=p29 lab=tb2 sim_pinnumber=29}
C {opin.sym} -200 -560 0 0 {name=p30 lab=tb3 sim_pinnumber=30}
C {opin.sym} -200 -520 0 0 {name=p31 lab=tb4 sim_pinnumber=31}
C {opin.sym} -200 -480 0 0 {name=p32 lab=tb5 sim_pinnumber=32}
C {opin.sym} -200 -440 0 0 {name=p33 lab=tb6 sim_pinnumber=33}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 360 0 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrbp_1.sym} 720 0 0 0 {name=xff VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=Rrbl W=1 L=460 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=Ccbl model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} 0 220 0 0 {name=xrdy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 360 220 0 0 {name=xdq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 720 220 0 0 {name=xdqn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 1080 220 0 0 {name=xpsb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 1440 220 0 0 {name=xpsa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/or2_1.sym} 0 440 0 0 {name=xpr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/or2_1.sym} 360 440 0 0 {name=xpr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 720 440 0 0 {name=xbpol VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 1080 440 0 0 {name=xbpolb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_2.sym} 1440 440 0 0 {name=xbclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 0 660 0 0 {name=xbt0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 360 660 0 0 {name=xbt1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 720 660 0 0 {name=xbt2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 1080 660 0 0 {name=xbt3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 1440 660 0 0 {name=xbt4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 0 880 0 0 {name=xbt5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 360 880 0 0 {name=xbt6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 720 880 0 0 {name=xit0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1080 880 0 0 {name=xit1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1440 880 0 0 {name=xit2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 0 1100 0 0 {name=xit3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 360 1100 0 0 {name=xit4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 720 1100 0 0 {name=xit5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1080 1100 0 0 {name=xit6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 0 2 0 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 280 -20 0 0 {name=l3 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 280 20 0 0 {name=l4 sig_type=std_logic lab=ready}
C {lab_pin.sym} 440 0 2 0 {name=l5 sig_type=std_logic lab=clkint}
C {lab_pin.sym} 610 -20 0 0 {name=l6 sig_type=std_logic lab=clkint}
C {lab_pin.sym} 610 0 0 0 {name=l7 sig_type=std_logic lab=qn}
C {lab_pin.sym} 610 20 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 830 -20 2 0 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 830 0 2 0 {name=l10 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1080 50 1 0 {name=l11 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1080 -50 3 0 {name=l12 sig_type=std_logic lab=clkint}
C {lab_pin.sym} 1040 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -50 3 0 {name=l14 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1440 50 1 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 220 0 0 {name=l16 sig_type=std_logic lab=rc}
C {lab_pin.sym} 60 220 2 0 {name=l17 sig_type=std_logic lab=ready}
C {lab_pin.sym} 300 220 0 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 220 2 0 {name=l19 sig_type=std_logic lab=qd}
C {lab_pin.sym} 660 220 0 0 {name=l20 sig_type=std_logic lab=qn}
C {lab_pin.sym} 780 220 2 0 {name=l21 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 1000 200 0 0 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 240 0 0 {name=l23 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1160 220 2 0 {name=l24 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1360 200 0 0 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1360 240 0 0 {name=l26 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 1520 220 2 0 {name=l27 sig_type=std_logic lab=sa}
C {lab_pin.sym} -80 420 0 0 {name=l28 sig_type=std_logic lab=sb}
C {lab_pin.sym} -80 460 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 80 440 2 0 {name=l30 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 280 420 0 0 {name=l31 sig_type=std_logic lab=sa}
C {lab_pin.sym} 280 460 0 0 {name=l32 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 440 2 0 {name=l33 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 660 440 0 0 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 440 2 0 {name=l35 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1020 440 0 0 {name=l36 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1140 440 2 0 {name=l37 sig_type=std_logic lab=polb}
C {lab_pin.sym} 1380 440 0 0 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 1500 440 2 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} -60 660 0 0 {name=l40 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 60 660 2 0 {name=l41 sig_type=std_logic lab=t0}
C {lab_pin.sym} 300 660 0 0 {name=l42 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 420 660 2 0 {name=l43 sig_type=std_logic lab=t1}
C {lab_pin.sym} 660 660 0 0 {name=l44 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 780 660 2 0 {name=l45 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 660 0 0 {name=l46 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1140 660 2 0 {name=l47 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1380 660 0 0 {name=l48 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1500 660 2 0 {name=l49 sig_type=std_logic lab=t4}
C {lab_pin.sym} -60 880 0 0 {name=l50 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 60 880 2 0 {name=l51 sig_type=std_logic lab=t5}
C {lab_pin.sym} 300 880 0 0 {name=l52 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 420 880 2 0 {name=l53 sig_type=std_logic lab=t6}
C {lab_pin.sym} 660 880 0 0 {name=l54 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 780 880 2 0 {name=l55 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1020 880 0 0 {name=l56 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1140 880 2 0 {name=l57 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1380 880 0 0 {name=l58 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1500 880 2 0 {name=l59 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -60 1100 0 0 {name=l60 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 60 1100 2 0 {name=l61 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 300 1100 0 0 {name=l62 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 420 1100 2 0 {name=l63 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 660 1100 0 0 {name=l64 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 780 1100 2 0 {name=l65 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 1020 1100 0 0 {name=l66 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1140 1100 2 0 {name=l67 sig_type=std_logic lab=tb6}
T {clock gated by the blanking window} 300 60 0 0 0.2 0.2 {}
T {toggle flip-flop} 660 60 0 0 0.2 0.2 {}
T {blanking RC, about 10 ns} 1020 60 0 0 0.2 0.2 {}
T {re-arms after blanking, toggles again if cmp is still high} -60 280 0 0 0.2 0.2 {}
T {break-before-make delay} 300 280 0 0 0.2 0.2 {}
