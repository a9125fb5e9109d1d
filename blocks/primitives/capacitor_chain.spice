** capacitor_chain.spice: three MiM capacitors in series, A to D
.subckt capacitor_chain A B C D AVSS
XCA A B sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCB B C sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCC C D sky130_fd_pr__cap_mim_m3_1 W=6 L=6
.ends capacitor_chain
