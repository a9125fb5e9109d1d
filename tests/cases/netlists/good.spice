** good.spice: two subcircuits with continuations, comments and suffixes
.param vbias=0.9

.subckt other A B
XR1 A B sky130_fd_pr__res_generic_po W=1 L=2
.ends other

.SUBCKT amp OUT IN
+ VSS VDD gain=2
* input pair
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8
+ L=0.5 W=800 nf=80 ; the channel's M1
* a comment between continuation lines
+ mult=1
XM2 OUT VB VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=4.2 nf=2
XC1 OUT VSS cap_ideal c=10p
XR2 VB VSS res_ideal r=1.5meg
XM3 VB VB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5u w=2e-6
.ends amp
