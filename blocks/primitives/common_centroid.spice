** common_centroid.spice: matched nfet pair drawn as ABBA
.subckt common_centroid D1 D2 G S AVSS
XM1 D1 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XM2 D2 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
* end dummies, gates on the ring
XMD S AVSS S AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
.ends common_centroid
