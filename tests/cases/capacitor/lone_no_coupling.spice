* lone_no_coupling.spice: lone unit extraction with no plate coupling

X0 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=9.47 w=9.47
C1 c1_40_40# VSUBS 0.95691f **FLOATING
C2 m3_0_0# VSUBS 3.52312f **FLOATING
