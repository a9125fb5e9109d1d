** capacitor_chain_oblong.spice: CB 0.01 um wider than long
.subckt capacitor_chain A B C D AVSS
XCA A B sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCB B C sky130_fd_pr__cap_mim_m3_1 W=6.01 L=6
XCC C D sky130_fd_pr__cap_mim_m3_1 W=6 L=6
.ends capacitor_chain
