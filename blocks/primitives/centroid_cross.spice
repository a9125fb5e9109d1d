** centroid_cross.spice: matched nfet pair drawn as AB over BA
.subckt centroid_cross D1 D2 G S AVSS
XM1 D1 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XM2 D2 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
* end dummies of both rows, gates on the ring
XMD S AVSS S AVSS sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8
.ends centroid_cross
