** parallel.spice: four strips in parallel
.subckt resistor_strips A B AVSS
XRS1 A B AVSS sky130_fd_pr__res_high_po_0p35 L=10
XRS2 A B AVSS sky130_fd_pr__res_high_po_0p35 L=10
XRS3 B A AVSS sky130_fd_pr__res_high_po_0p35 L=10
XRS4 A B AVSS sky130_fd_pr__res_high_po_0p35 L=10
.ends resistor_strips
