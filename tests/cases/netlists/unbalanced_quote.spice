** unbalanced_quote.spice: an expression whose closing quote is missing
.subckt amp OUT IN VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=800 nf=80 ad='int((nf+1)/2) * W/nf * 0.29
.ends
