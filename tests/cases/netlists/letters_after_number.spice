** letters_after_number.spice: a width typed with letters for zeros
.subckt amp OUT IN VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8OO nf=80
.ends amp
