* schematic.spice: written by make_logs.py in the form of noise.sp's log, for tests/test_contributors.py, the schematic of the extracted run
.subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS
XM1 D1 IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
XMS D1 VBPF AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=3.22 nf=1
XRS1 VBP RS1 AVSS sky130_fd_pr__res_high_po_0p35 L=40
.ends
