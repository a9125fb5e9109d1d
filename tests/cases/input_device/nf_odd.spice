** nf_odd.spice: M1 with 79 fingers
.subckt input_device D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=790 nf=79
.ends input_device
