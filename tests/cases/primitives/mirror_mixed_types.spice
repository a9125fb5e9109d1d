** mirror_mixed_types.spice: nfet reference with a pfet output
.subckt current_mirror OUT IN AVSS
XM1 IN IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=19.3 nf=2
XM2 OUT IN AVSS AVSS sky130_fd_pr__pfet_01v8 L=2 W=77.2 nf=8
.ends current_mirror
