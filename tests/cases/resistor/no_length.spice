** no_length.spice: a strip without its length
.subckt resistor_strips A B AVSS
XRS1 A B AVSS sky130_fd_pr__res_high_po_0p35
.ends resistor_strips
