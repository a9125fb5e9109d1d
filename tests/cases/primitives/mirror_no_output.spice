** mirror_no_output.spice: the output device is missing
.subckt current_mirror OUT IN AVSS
XM1 IN IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=19.3 nf=2
.ends current_mirror
