** garbled.spice: a channel line cut off mid-way
.subckt csa_channel IN OUT AVDD AVSS
XMS D1 VBPF AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=2o6 nf=64
.ends
