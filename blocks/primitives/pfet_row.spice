** pfet_row.spice: a two-finger pfet in its n-well ring
.subckt pfet_row D G AVDD AVSS
XM1 D G AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2
.ends pfet_row
