** continuation_first.spice: a continuation with no line before it
+ L=0.5 W=800 nf=80
.subckt amp OUT IN VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=800 nf=80
.ends amp
