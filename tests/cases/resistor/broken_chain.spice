** broken_chain.spice: a strip hangs off the chain
.subckt resistor_strips A B AVSS
XRS1 A N1 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS2 N1 B AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS3 N1 N9 AVSS sky130_fd_pr__res_high_po_0p35 L=40
.ends resistor_strips
