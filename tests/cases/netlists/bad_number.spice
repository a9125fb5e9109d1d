** bad_number.spice: a parameter value that is not a number
.subckt amp OUT IN VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=abc nf=80
.ends amp
