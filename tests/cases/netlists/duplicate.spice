** duplicate.spice: one instance name used twice
.subckt amp OUT IN VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=40
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=40
.ends amp
