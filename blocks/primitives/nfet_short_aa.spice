** nfet_short_aa.spice: two two-finger nfet units at the least length
.subckt nfet_short_aa D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.2 nf=4
.ends nfet_short_aa
