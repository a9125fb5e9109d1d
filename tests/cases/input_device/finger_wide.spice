** finger_wide.spice: M1 with fingers of 10.01 um
.subckt input_device D G AVSS
XM1 D G AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=800.8 nf=80
.ends input_device
