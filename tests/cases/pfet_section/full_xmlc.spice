** full_xmlc.spice: cascode XMLC in 29 units, as many as a row takes
.subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS
XMS D1 VBPF AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=206.08 nf=64
XMPB VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=6.44 nf=2
XMP5 VCN VBPF AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=3.22 nf=2
XMPC VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=2.22 nf=2
XMLC PRE VBPC PL AVDD sky130_fd_pr__pfet_01v8 L=1 W=514.46 nf=58
XML PL VBLF AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=302.72 nf=32
XMPL VBL VBL AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=18.92 nf=2
XCS AVDD VBPF AVDD AVDD sky130_fd_pr__pfet_01v8 L=8 W=120.4 nf=14
XCL AVDD VBLF AVDD AVDD sky130_fd_pr__pfet_01v8 L=8 W=165.78 nf=18
XCPC AVDD VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 L=8 W=49.68 nf=6
.ends
