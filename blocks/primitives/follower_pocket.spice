** follower_pocket.spice: lvt source follower in a deep n-well pocket with its sink
.subckt follower_pocket IN OUT BIAS AVDD AVSS
XMF AVDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt L=1 W=59.05 nf=6
XMS OUT BIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=115.8 nf=12
.ends follower_pocket
