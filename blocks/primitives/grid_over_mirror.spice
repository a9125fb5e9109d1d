** grid_over_mirror.spice: the 1:4 nfet mirror, its nets routed over it under an AVSS grid
.subckt grid_over_mirror OUT IN AVSS
XM1 IN IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=19.3 nf=2
XM2 OUT IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=77.2 nf=8
.ends grid_over_mirror
