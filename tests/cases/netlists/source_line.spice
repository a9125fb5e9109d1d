** source_line.spice: an element the reader does not take
.subckt amp OUT IN VSS
V1 IN VSS 0.9
.ends amp
