** mos_capacitor.spice: nfet bias-filter capacitor, gate against AVSS
.subckt mos_capacitor G AVSS
XCN AVSS G AVSS AVSS sky130_fd_pr__nfet_01v8 L=4 W=96.8 nf=10
.ends mos_capacitor
