** nfet_odd.spice: a three-finger nfet at the least length
.subckt nfet_odd D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.9 nf=3
* right end dummy on the drain, gate on the ring
XMD D AVSS D AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=2
.ends nfet_odd
