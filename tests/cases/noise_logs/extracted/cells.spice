* cells.spice: written by make_logs.py in the form of noise.sp's log, for tests/test_contributors.py, a netlist as Magic extracts it
.subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS
X0 AVSS IN d1 AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X1 d1 IN AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X2 d1 vbpf AVDD AVDD sky130_fd_pr__pfet_01v8 w=3.22 l=4
X3 vbp net_2_555 AVSS sky130_fd_pr__res_high_po_0p35 l=40
.ends
