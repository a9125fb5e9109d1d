** mirror_unequal_fingers.spice: output fingers wider than the reference's
.subckt current_mirror OUT IN AVSS
XM1 IN IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=19.3 nf=2
XM2 OUT IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8
.ends current_mirror
