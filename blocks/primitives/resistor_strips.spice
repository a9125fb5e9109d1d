** resistor_strips.spice: fourteen high-resistance poly strips in series
.subckt resistor_strips A B AVSS
XRS1 A N1 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS2 N1 N2 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS3 N2 N3 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS4 N3 N4 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS5 N4 N5 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS6 N5 N6 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS7 N6 N7 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS8 N7 N8 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS9 N8 N9 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS10 N9 N10 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS11 N10 N11 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS12 N11 N12 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS13 N12 N13 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS14 N13 B AVSS sky130_fd_pr__res_high_po_0p35 L=40
.ends resistor_strips
