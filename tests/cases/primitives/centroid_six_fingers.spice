** centroid_six_fingers.spice: finger count that ABBA cannot split
.subckt common_centroid D1 D2 G S AVSS
XM1 D1 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=6
XM2 D2 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=6
.ends common_centroid
