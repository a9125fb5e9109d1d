** channel.spice: the channel's nfet bias devices, sizes as in csa_channel
.subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS
XMNB IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=19.32 nf=4
XMN2 VBP IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=19.32 nf=4
XMN3 VBL IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=9.66 nf=2
XMN4 VBPC IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=38.64 nf=8
XMN5 VCN VCN AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=2
XCN AVSS VCN AVSS AVSS sky130_fd_pr__nfet_01v8 L=4 W=107.88 nf=12
XMC PRE VCN D1 AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=41.7 nf=6
XMR IN PRST PRE AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.68 nf=4
XMK OUT IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=115.92 nf=24
.ends
