** empty.spice: no strips at all
.subckt resistor_strips A B AVSS
.ends resistor_strips
