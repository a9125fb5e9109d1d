** pfet_capacitor.spice: pfet bias-filter capacitor, gate against AVDD
.subckt pfet_capacitor G AVDD
XCP AVDD G AVDD AVDD sky130_fd_pr__pfet_01v8 L=8 W=49.68 nf=6
.ends pfet_capacitor
