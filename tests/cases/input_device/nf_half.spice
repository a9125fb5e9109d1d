** nf_half.spice: M1 with 80.5 fingers
.subckt input_device D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=805 nf=80.5
.ends input_device
