v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_cell: correlated-double-sampling cell, SKY130} -160 -520 0 0 0.8 0.8 {}
T {write switches | sampling capacitors | read switches} -160 -460 0 0 0.5 0.5 {}
C {devices/ipin.sym} -100 -300 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/ipin.sym} -100 -240 0 0 {name=p2 lab=S1 sim_pinnumber=2}
C {devices/ipin.sym} -100 -180 0 0 {name=p3 lab=S2 sim_pinnumber=3}
C {devices/ipin.sym} -100 -120 0 0 {name=p4 lab=RD sim_pinnumber=4}
C {devices/opin.sym} 900 -300 0 0 {name=p5 lab=OUTA sim_pinnumber=5}
C {devices/opin.sym} 900 -240 0 0 {name=p6 lab=OUTB sim_pinnumber=6}
C {devices/iopin.sym} -100 -60 2 0 {name=p7 lab=AVDD sim_pinnumber=7}
C {devices/iopin.sym} -100 0 2 0 {name=p8 lab=AVSS sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MA
L=0.15
W=1.88
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MB
L=0.15
W=1.88
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=CA model=cap_mim_m3_1 W=12.05 L=12.05 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -100 0 0 {name=CB model=cap_mim_m3_1 W=12.05 L=12.05 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MRA
L=0.15
W=1.88
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=MRB
L=0.15
W=1.88
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -300 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l2 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l3 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l4 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l5 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 900 -240 0 0 {name=l6 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l7 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 -300 2 0 {name=l10 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -100 2 0 {name=l14 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l18 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l20 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 660 -330 2 0 {name=l21 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l22 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l23 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l24 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 660 -130 2 0 {name=l25 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l26 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l27 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {layout dummies: end dummies of the switch rows, gates on the ring} 100 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MDVIN
L=0.15
W=7.52
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 2 0 {name=l100 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 200 2 0 {name=l101 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 220 230 0 0 {name=l102 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l103 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDA
L=0.15
W=3.76
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 2 0 {name=l110 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 200 2 0 {name=l111 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 420 230 0 0 {name=l112 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 200 0 0 {name=l113 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MDB
L=0.15
W=3.76
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 2 0 {name=l120 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 200 2 0 {name=l121 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 620 230 0 0 {name=l122 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 200 0 0 {name=l123 sig_type=std_logic lab=AVSS}
