** array_over_strips.spice: forty high-resistance poly strips in series under the Cf and C2 array
.subckt array_over_strips A B AVSS IN PRE PHDR
XRS1 A N1 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS2 N1 N2 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS3 N2 N3 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS4 N3 N4 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS5 N4 N5 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS6 N5 N6 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS7 N6 N7 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS8 N7 N8 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS9 N8 N9 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS10 N9 N10 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS11 N10 N11 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS12 N11 N12 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS13 N12 N13 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS14 N13 N14 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS15 N14 N15 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS16 N15 N16 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS17 N16 N17 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS18 N17 N18 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS19 N18 N19 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS20 N19 N20 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS21 N20 N21 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS22 N21 N22 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS23 N22 N23 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS24 N23 N24 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS25 N24 N25 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS26 N25 N26 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS27 N26 N27 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS28 N27 N28 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS29 N28 N29 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS30 N29 N30 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS31 N30 N31 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS32 N31 N32 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS33 N32 N33 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS34 N33 N34 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS35 N34 N35 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS36 N35 N36 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS37 N36 N37 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS38 N37 N38 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS39 N38 N39 AVSS sky130_fd_pr__res_high_po_0p35 L=40
XRS40 N39 B AVSS sky130_fd_pr__res_high_po_0p35 L=40
XCF IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47
XC2 IN PHDR sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
.ends array_over_strips
