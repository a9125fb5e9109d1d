** odd_series.spice: three strips in series, the chain ends at the bottom
.subckt resistor_strips A B AVSS
XRS1 A N1 AVSS sky130_fd_pr__res_high_po_0p35 L=10
XRS2 N2 N1 AVSS sky130_fd_pr__res_high_po_0p35 L=10
XRS3 N2 B AVSS sky130_fd_pr__res_high_po_0p35 L=10
.ends resistor_strips
