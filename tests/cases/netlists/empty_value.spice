** empty_value.spice: a parameter without its value
.subckt amp OUT IN VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W= nf=80
.ends amp
