* leaves of a small oscillator for the netlist editing tests
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1

.subckt hoiro_logic en cmp vdd vss clk
+ sa sb rst1 rst2
xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
.ends hoiro_logic

.subckt hoiro_divider en_b vdd vss vth vi
XRrtop vth vdd vss sky130_fd_pr__res_high_po W=1 L=4647 mult=1 m=1
XRafix vi vss vss sky130_fd_pr__res_generic_nd W=2 L=87.91 mult=1 m=1
.ends hoiro_divider

.SUBCKT hoiro_v2i en vi vdd vss
XMfol vdd vi vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2
.ENDS hoiro_v2i

.subckt hoiro_trimres top vss
XRfix vss top vss sky130_fd_pr__res_high_po W=1 L=115.9 mult=1 m=1
.ends hoiro_trimres

.subckt hoiro_mirror vdd pbias ich1
XMm1 ich1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
.ends hoiro_mirror

.subckt hoiro_caps vss vc1 vc2
XCc1 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 m=1
XCc2 vc2 vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 m=1
.ends hoiro_caps

.subckt hoiro_comparator vc1 vth vdd vss out
XMa1 a vc1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMa2 out vth vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends hoiro_comparator
