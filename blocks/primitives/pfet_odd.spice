** pfet_odd.spice: a seven-finger pfet in its n-well ring
.subckt pfet_odd D G AVDD AVSS
XM1 D G AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=14.7 nf=7
* right end dummy on the drain, gate on the ring
XMD D AVDD D AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=4.2 nf=2
.ends pfet_odd
