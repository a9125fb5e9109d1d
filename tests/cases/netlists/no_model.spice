** no_model.spice: an instance with one node and no model
.subckt amp OUT IN VSS
XM1 OUT L=0.5 W=800
.ends amp
