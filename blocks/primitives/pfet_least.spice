** pfet_least.spice: a two-finger pfet at the kit's least width and length
.subckt pfet_least D G AVDD AVSS
XM1 D G AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=2
.ends pfet_least
