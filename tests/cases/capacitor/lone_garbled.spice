* lone_garbled.spice: plate coupling with an unreadable value

X0 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=9.47 w=9.47
C0 m3_0_0# c1_40_40# 8.55965q
C1 c1_40_40# VSUBS 0.95691f **FLOATING
