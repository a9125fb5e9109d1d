** nfet_least.spice: a two-finger nfet at the kit's least width and length
.subckt nfet_least D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2
.ends nfet_least
