# Drawn sizes of the devices of passives_cell.spice, in um
[[device]]
cell = "passives_cell"
name = "XRtop"
model = "sky130_fd_pr__res_high_po_2p85"
w = 2.85
l = 8.6
count = 1

[[device]]
cell = "passives_cell"
name = "XRbot"
model = "sky130_fd_pr__res_generic_nd"
w = 0.42
l = 2.1
count = 2

[[device]]
cell = "passives_cell"
name = "XCload"
model = "sky130_fd_pr__cap_mim_m3_1"
w = 24.5
l = 24.5
count = 2
