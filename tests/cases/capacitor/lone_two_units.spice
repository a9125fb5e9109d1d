* lone_two_units.spice: two units where one was drawn

X0 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=9.47 w=9.47
X1 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=9.47 w=9.47
C0 m3_0_0# c1_40_40# 17.1193f
