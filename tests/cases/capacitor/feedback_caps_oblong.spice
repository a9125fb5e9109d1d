** feedback_caps_oblong.spice: Cf 0.01 um longer than wide
.subckt feedback_caps IN PRE PHDR AVSS
XCF IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.48
XC2 IN PHDR sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
.ends feedback_caps
