** nfet_short_a.spice: one two-finger nfet at the kit's least length
.subckt nfet_short_a D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=2
.ends nfet_short_a
