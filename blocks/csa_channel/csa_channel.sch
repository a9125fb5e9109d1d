v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_channel: charge-sensitive preamplifier channel, SKY130} -160 -520 0 0 0.8 0.8 {}
T {bias and filters | preamplifier, feedback and reset | source follower} -160 -460 0 0 0.5 0.5 {}
C {devices/ipin.sym} 1340 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/opin.sym} 2700 425 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/ipin.sym} 1970 -230 0 0 {name=p3 lab=PRST sim_pinnumber=3}
C {devices/ipin.sym} 1440 -170 0 0 {name=p4 lab=PHDR sim_pinnumber=4}
C {devices/ipin.sym} -60 350 0 0 {name=p5 lab=IBIAS sim_pinnumber=5}
C {devices/iopin.sym} -100 130 2 0 {name=p6 lab=AVDD sim_pinnumber=6}
C {devices/iopin.sym} -100 570 2 0 {name=p7 lab=AVSS sim_pinnumber=7}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNB
L=2
W=19.32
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
N -20 500 -40 500 {lab=}
N -40 500 -40 450 {lab=}
N -40 450 20 450 {lab=}
N 20 470 20 450 {lab=}
N 20 450 20 350 {lab=}
N 20 350 -60 350 {lab=}
N 20 500 20 530 {lab=}
N 20 530 20 570 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPB
L=4
W=6.44
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 240 200 220 200 {lab=}
N 220 200 220 250 {lab=}
N 220 250 280 250 {lab=}
N 280 230 280 250 {lab=}
N 280 200 280 170 {lab=}
N 280 170 280 130 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 260 500 0 0 {name=MN2
L=2
W=19.32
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
N 240 500 220 500 {lab=}
C {devices/lab_pin.sym} 220 500 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
N 280 500 280 530 {lab=}
N 280 530 280 570 {lab=}
N 280 250 280 350 {lab=}
N 280 350 280 470 {lab=}
N 280 350 320 350 {lab=}
C {devices/lab_pin.sym} 320 350 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPL
L=1
W=21.1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 500 200 480 200 {lab=}
N 480 200 480 250 {lab=}
N 480 250 540 250 {lab=}
N 540 230 540 250 {lab=}
N 540 200 540 170 {lab=}
N 540 170 540 130 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MN3
L=2
W=9.66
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
N 500 500 480 500 {lab=}
C {devices/lab_pin.sym} 480 500 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
N 540 500 540 530 {lab=}
N 540 530 540 570 {lab=}
N 540 250 540 350 {lab=}
N 540 350 540 470 {lab=}
N 540 350 580 350 {lab=}
C {devices/lab_pin.sym} 580 350 0 1 {name=l4 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPC
L=4
W=20.72
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 760 200 740 200 {lab=}
N 740 200 740 250 {lab=}
N 740 250 800 250 {lab=}
N 800 230 800 250 {lab=}
N 800 200 800 170 {lab=}
N 800 170 800 130 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=MN4
L=2
W=38.64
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
N 760 500 740 500 {lab=}
C {devices/lab_pin.sym} 740 500 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
N 800 500 800 530 {lab=}
N 800 530 800 570 {lab=}
N 800 250 800 350 {lab=}
N 800 350 800 470 {lab=}
N 800 350 840 350 {lab=}
C {devices/lab_pin.sym} 840 350 0 1 {name=l6 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MP5
L=4
W=12.88
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 200 1000 200 {lab=}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l7 sig_type=std_logic lab=VBPF}
N 1060 200 1060 170 {lab=}
N 1060 170 1060 130 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MN5
L=1
W=0.84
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
N 1020 500 1000 500 {lab=}
N 1000 500 1000 450 {lab=}
N 1000 450 1060 450 {lab=}
N 1060 470 1060 450 {lab=}
N 1060 500 1060 530 {lab=}
N 1060 530 1060 570 {lab=}
N 1060 230 1060 350 {lab=}
N 1060 350 1060 450 {lab=}
N 1060 350 1100 350 {lab=}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l8 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=CPC
L=8
W=49.68
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1280 200 1260 200 {lab=}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l9 sig_type=std_logic lab=VBPC}
N 1320 170 1320 200 {lab=}
N 1320 200 1320 230 {lab=}
N 1320 170 1320 130 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=CN
L=4
W=107.88
nf=12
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
N 1280 500 1260 500 {lab=}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l10 sig_type=std_logic lab=VCN}
N 1320 470 1320 500 {lab=}
N 1320 500 1320 530 {lab=}
N 1320 530 1320 570 {lab=}
N -100 130 280 130 {lab=}
N 280 130 540 130 {lab=}
N 540 130 800 130 {lab=}
N 800 130 1060 130 {lab=}
N 1060 130 1320 130 {lab=}
N -100 570 20 570 {lab=}
N 20 570 280 570 {lab=}
N 280 570 540 570 {lab=}
N 540 570 800 570 {lab=}
N 800 570 1060 570 {lab=}
N 1060 570 1320 570 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 850 0 0 {name=RS1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 880 40 880 {lab=}
C {devices/lab_pin.sym} 40 880 0 0 {name=l11 sig_type=std_logic lab=VBP}
N 80 850 80 790 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 850 2 1 {name=RS2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 820 220 820 {lab=}
N 220 820 280 820 {lab=}
C {devices/lab_wire.sym} 220 820 0 0 {name=l12 sig_type=std_logic lab=RS1}
N 260 850 260 910 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 850 0 0 {name=RS3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 280 880 340 880 {lab=}
N 340 880 460 880 {lab=}
C {devices/lab_wire.sym} 340 880 2 0 {name=l13 sig_type=std_logic lab=RS2}
N 440 850 440 790 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 850 2 1 {name=RS4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 460 820 580 820 {lab=}
N 580 820 640 820 {lab=}
C {devices/lab_wire.sym} 580 820 0 0 {name=l14 sig_type=std_logic lab=RS3}
N 620 850 620 910 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 850 0 0 {name=RS5
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 640 880 700 880 {lab=}
N 700 880 820 880 {lab=}
C {devices/lab_wire.sym} 700 880 2 0 {name=l15 sig_type=std_logic lab=RS4}
N 800 850 800 790 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 850 2 1 {name=RS6
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 820 820 940 820 {lab=}
N 940 820 1000 820 {lab=}
C {devices/lab_wire.sym} 940 820 0 0 {name=l16 sig_type=std_logic lab=RS5}
N 980 850 980 910 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 850 0 0 {name=RS7
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1000 880 1060 880 {lab=}
N 1060 880 1180 880 {lab=}
C {devices/lab_wire.sym} 1060 880 2 0 {name=l17 sig_type=std_logic lab=RS6}
N 1160 850 1160 790 {lab=}
N 1180 820 1240 820 {lab=}
C {devices/lab_pin.sym} 1240 820 0 1 {name=l18 sig_type=std_logic lab=RS7}
N 20 790 80 790 {lab=}
N 80 790 440 790 {lab=}
N 440 790 800 790 {lab=}
N 800 790 1160 790 {lab=}
C {devices/lab_pin.sym} 20 790 0 0 {name=l19 sig_type=std_logic lab=AVSS}
N 20 910 260 910 {lab=}
N 260 910 620 910 {lab=}
N 620 910 980 910 {lab=}
C {devices/lab_pin.sym} 20 910 0 0 {name=l20 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1090 2 1 {name=RS8
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 1060 40 1060 {lab=}
C {devices/lab_pin.sym} 40 1060 0 0 {name=l21 sig_type=std_logic lab=RS7}
N 80 1090 80 1150 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 1090 0 0 {name=RS9
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 1120 160 1120 {lab=}
N 160 1120 280 1120 {lab=}
C {devices/lab_wire.sym} 160 1120 2 0 {name=l22 sig_type=std_logic lab=RS8}
N 260 1090 260 1030 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1090 2 1 {name=RS10
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 280 1060 400 1060 {lab=}
N 400 1060 460 1060 {lab=}
C {devices/lab_wire.sym} 400 1060 0 0 {name=l23 sig_type=std_logic lab=RS9}
N 440 1090 440 1150 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1090 0 0 {name=RS11
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 460 1120 520 1120 {lab=}
N 520 1120 640 1120 {lab=}
C {devices/lab_wire.sym} 520 1120 2 0 {name=l24 sig_type=std_logic lab=RS10}
N 620 1090 620 1030 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1090 2 1 {name=RS12
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 640 1060 760 1060 {lab=}
N 760 1060 820 1060 {lab=}
C {devices/lab_wire.sym} 760 1060 0 0 {name=l25 sig_type=std_logic lab=RS11}
N 800 1090 800 1150 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1090 0 0 {name=RS13
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 820 1120 880 1120 {lab=}
N 880 1120 1000 1120 {lab=}
C {devices/lab_wire.sym} 880 1120 2 0 {name=l26 sig_type=std_logic lab=RS12}
N 980 1090 980 1030 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 1090 2 1 {name=RS14
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1000 1060 1120 1060 {lab=}
N 1120 1060 1180 1060 {lab=}
C {devices/lab_wire.sym} 1120 1060 0 0 {name=l27 sig_type=std_logic lab=RS13}
N 1160 1090 1160 1150 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1120 0 0 {name=CS
L=8
W=120.4
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1180 1120 1400 1120 {lab=}
N 1400 1120 1460 1120 {lab=}
C {devices/lab_wire.sym} 1400 1120 0 0 {name=l28 sig_type=std_logic lab=VBPF}
N 1500 1090 1500 1120 {lab=}
N 1500 1120 1500 1150 {lab=}
N 1500 1090 1500 1070 {lab=}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l29 sig_type=std_logic lab=AVDD}
N 20 1030 260 1030 {lab=}
N 260 1030 620 1030 {lab=}
N 620 1030 980 1030 {lab=}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l30 sig_type=std_logic lab=AVSS}
N 20 1150 80 1150 {lab=}
N 80 1150 440 1150 {lab=}
N 440 1150 800 1150 {lab=}
N 800 1150 1160 1150 {lab=}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1370 0 0 {name=RL1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 1400 40 1400 {lab=}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l32 sig_type=std_logic lab=VBL}
N 80 1370 80 1310 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 1370 2 1 {name=RL2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 1340 220 1340 {lab=}
N 220 1340 280 1340 {lab=}
C {devices/lab_wire.sym} 220 1340 0 0 {name=l33 sig_type=std_logic lab=RL1}
N 260 1370 260 1430 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1370 0 0 {name=RL3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 280 1400 340 1400 {lab=}
N 340 1400 460 1400 {lab=}
C {devices/lab_wire.sym} 340 1400 2 0 {name=l34 sig_type=std_logic lab=RL2}
N 440 1370 440 1310 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1370 2 1 {name=RL4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 460 1340 580 1340 {lab=}
N 580 1340 640 1340 {lab=}
C {devices/lab_wire.sym} 580 1340 0 0 {name=l35 sig_type=std_logic lab=RL3}
N 620 1370 620 1430 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1370 0 0 {name=RL5
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 640 1400 700 1400 {lab=}
N 700 1400 820 1400 {lab=}
C {devices/lab_wire.sym} 700 1400 2 0 {name=l36 sig_type=std_logic lab=RL4}
N 800 1370 800 1310 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1370 2 1 {name=RL6
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 820 1340 940 1340 {lab=}
N 940 1340 1000 1340 {lab=}
C {devices/lab_wire.sym} 940 1340 0 0 {name=l37 sig_type=std_logic lab=RL5}
N 980 1370 980 1430 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 1370 0 0 {name=RL7
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1000 1400 1060 1400 {lab=}
N 1060 1400 1180 1400 {lab=}
C {devices/lab_wire.sym} 1060 1400 2 0 {name=l38 sig_type=std_logic lab=RL6}
N 1160 1370 1160 1310 {lab=}
N 1180 1340 1240 1340 {lab=}
C {devices/lab_pin.sym} 1240 1340 0 1 {name=l39 sig_type=std_logic lab=RL7}
N 20 1310 80 1310 {lab=}
N 80 1310 440 1310 {lab=}
N 440 1310 800 1310 {lab=}
N 800 1310 1160 1310 {lab=}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l40 sig_type=std_logic lab=AVSS}
N 20 1430 260 1430 {lab=}
N 260 1430 620 1430 {lab=}
N 620 1430 980 1430 {lab=}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l41 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1610 2 1 {name=RL8
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 1580 40 1580 {lab=}
C {devices/lab_pin.sym} 40 1580 0 0 {name=l42 sig_type=std_logic lab=RL7}
N 80 1610 80 1670 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 1610 0 0 {name=RL9
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 100 1640 160 1640 {lab=}
N 160 1640 280 1640 {lab=}
C {devices/lab_wire.sym} 160 1640 2 0 {name=l43 sig_type=std_logic lab=RL8}
N 260 1610 260 1550 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1610 2 1 {name=RL10
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 280 1580 400 1580 {lab=}
N 400 1580 460 1580 {lab=}
C {devices/lab_wire.sym} 400 1580 0 0 {name=l44 sig_type=std_logic lab=RL9}
N 440 1610 440 1670 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1610 0 0 {name=RL11
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 460 1640 520 1640 {lab=}
N 520 1640 640 1640 {lab=}
C {devices/lab_wire.sym} 520 1640 2 0 {name=l45 sig_type=std_logic lab=RL10}
N 620 1610 620 1550 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1610 2 1 {name=RL12
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 640 1580 760 1580 {lab=}
N 760 1580 820 1580 {lab=}
C {devices/lab_wire.sym} 760 1580 0 0 {name=l46 sig_type=std_logic lab=RL11}
N 800 1610 800 1670 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1610 0 0 {name=RL13
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 820 1640 880 1640 {lab=}
N 880 1640 1000 1640 {lab=}
C {devices/lab_wire.sym} 880 1640 2 0 {name=l47 sig_type=std_logic lab=RL12}
N 980 1610 980 1550 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 1610 2 1 {name=RL14
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1000 1580 1120 1580 {lab=}
N 1120 1580 1180 1580 {lab=}
C {devices/lab_wire.sym} 1120 1580 0 0 {name=l48 sig_type=std_logic lab=RL13}
N 1160 1610 1160 1670 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1640 0 0 {name=CL
L=8
W=168.12
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1180 1640 1400 1640 {lab=}
N 1400 1640 1460 1640 {lab=}
C {devices/lab_wire.sym} 1400 1640 0 0 {name=l49 sig_type=std_logic lab=VBLF}
N 1500 1610 1500 1640 {lab=}
N 1500 1640 1500 1670 {lab=}
N 1500 1610 1500 1590 {lab=}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l50 sig_type=std_logic lab=AVDD}
N 20 1550 260 1550 {lab=}
N 260 1550 620 1550 {lab=}
N 620 1550 980 1550 {lab=}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l51 sig_type=std_logic lab=AVSS}
N 20 1670 80 1670 {lab=}
N 80 1670 440 1670 {lab=}
N 440 1670 800 1670 {lab=}
N 800 1670 1160 1670 {lab=}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l52 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=ML
L=1
W=337.6
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1880 100 1860 100 {lab=}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l53 sig_type=std_logic lab=VBLF}
N 1920 100 1920 70 {lab=}
N 1920 70 1920 50 {lab=}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l54 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 250 0 0 {name=MLC
L=1
W=66.96
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1880 250 1860 250 {lab=}
C {devices/lab_pin.sym} 1860 250 0 0 {name=l55 sig_type=std_logic lab=VBPC}
N 1920 250 2050 250 {lab=}
C {devices/lab_pin.sym} 2050 250 0 1 {name=l56 sig_type=std_logic lab=AVDD}
N 1920 130 1920 175 {lab=}
N 1920 175 1920 220 {lab=}
N 1920 175 1960 175 {lab=}
C {devices/lab_pin.sym} 1960 175 0 1 {name=l57 sig_type=std_logic lab=PL}
C {sky130_fd_pr/nfet_01v8.sym} 1900 420 0 0 {name=MC
L=0.5
W=41.7
nf=6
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
N 1880 420 1860 420 {lab=}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l58 sig_type=std_logic lab=VCN}
N 1920 420 2050 420 {lab=}
C {devices/lab_pin.sym} 2050 420 0 1 {name=l59 sig_type=std_logic lab=AVSS}
N 1920 280 1920 330 {lab=}
N 1920 330 1920 390 {lab=}
N 1920 330 2300 330 {lab=}
N 2300 330 2580 330 {lab=}
C {devices/lab_wire.sym} 2300 330 0 0 {name=l60 sig_type=std_logic lab=PRE}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M1
L=0.5
W=800
nf=80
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
N 1880 600 1860 600 {lab=}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l61 sig_type=std_logic lab=IN}
N 1920 600 1920 630 {lab=}
N 1920 630 1920 650 {lab=}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l62 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 420 0 0 {name=MS
L=4
W=206.08
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2220 420 2200 420 {lab=}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l63 sig_type=std_logic lab=VBPF}
N 2260 420 2260 390 {lab=}
N 2260 390 2260 370 {lab=}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l64 sig_type=std_logic lab=AVDD}
N 1920 450 1920 510 {lab=}
N 1920 510 1920 570 {lab=}
N 1920 510 2100 510 {lab=}
N 2100 510 2260 510 {lab=}
N 2260 510 2260 450 {lab=}
C {devices/lab_wire.sym} 2100 510 0 0 {name=l65 sig_type=std_logic lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -230 0 0 {name=C2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 -230 0 0 {name=CF model=cap_mim_m3_1 W=9.47 L=9.47 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2030 -230 0 0 {name=MR
L=0.15
W=8.68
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
N 1340 -300 1500 -300 {lab=}
N 1500 -300 1770 -300 {lab=}
N 1770 -300 2050 -300 {lab=}
N 1500 -260 1500 -300 {lab=}
N 1770 -260 1770 -300 {lab=}
N 2050 -260 2050 -300 {lab=}
N 1500 -200 1500 -170 {lab=}
N 1500 -170 1440 -170 {lab=}
N 1770 -200 1770 -160 {lab=}
N 2050 -200 2050 -160 {lab=}
N 1770 -160 2050 -160 {lab=}
N 2050 -160 2130 -160 {lab=}
C {devices/lab_pin.sym} 2130 -160 0 1 {name=l66 sig_type=std_logic lab=PRE}
N 2010 -230 1970 -230 {lab=}
N 2050 -230 2180 -230 {lab=}
C {devices/lab_pin.sym} 2180 -230 0 1 {name=l67 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 330 0 0 {name=MF
L=1
W=59.04
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2620 300 2620 280 {lab=}
C {devices/lab_pin.sym} 2620 280 0 1 {name=l68 sig_type=std_logic lab=AVDD}
N 2620 330 2620 360 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=MK
L=2
W=115.92
nf=24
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
N 2580 520 2560 520 {lab=}
C {devices/lab_pin.sym} 2560 520 0 0 {name=l69 sig_type=std_logic lab=IBIAS}
N 2620 520 2620 550 {lab=}
N 2620 550 2620 570 {lab=}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l70 sig_type=std_logic lab=AVSS}
N 2620 360 2620 425 {lab=}
N 2620 425 2620 490 {lab=}
N 2620 425 2700 425 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MCD
L=0.5
W=27.8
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
C {devices/lab_pin.sym} 3220 -330 0 0 {name=l71 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l72 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3220 -270 0 0 {name=l73 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l74 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=MRD
L=0.15
W=8.68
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
C {devices/lab_pin.sym} 3520 -330 0 0 {name=l75 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l76 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 3520 -270 0 0 {name=l77 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 3520 -300 0 0 {name=l78 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=DMLC
L=1
W=33.48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -330 0 0 {name=l79 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 3820 -270 0 0 {name=l81 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 3820 -300 0 0 {name=l82 sig_type=std_logic lab=AVDD}
