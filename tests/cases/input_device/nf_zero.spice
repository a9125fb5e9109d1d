** nf_zero.spice: M1 with no fingers
.subckt input_device D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=800 nf=0
.ends input_device
