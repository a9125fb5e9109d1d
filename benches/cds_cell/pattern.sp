* pattern.sp: five cells written in turn, then read back
* VIN rests at the channel's baseline, which falls about 0.15 mV/C with temperature, and each
* cell's second sample lies its level below it; the cells share VIN and the read bus

x1    vin s1_1 s2_1 rd_1 outa outb avdd 0 cds_cell
x2    vin s1_2 s2_2 rd_2 outa outb avdd 0 cds_cell
x3    vin s1_3 s2_3 rd_3 outa outb avdd 0 cds_cell
x4    vin s1_4 s2_4 rd_4 outa outb avdd 0 cds_cell
x5    vin s1_5 s2_5 rd_5 outa outb avdd 0 cds_cell
bbase base 0 v = 0.7595 - 1.44e-4 * (temper - 27)
vdd   avdd 0 {vdd}
bvin  vin  0 v = v(base)
+ - 0.16 * (min(max((time - 192n) / 7n, 0), 1) - min(max((time - 263n) / 1n, 0), 1))
+ - 0.32 * (min(max((time - 324n) / 7n, 0), 1) - min(max((time - 395n) / 1n, 0), 1))
+ - 0.48 * (min(max((time - 456n) / 7n, 0), 1) - min(max((time - 527n) / 1n, 0), 1))
+ - 0.65 * (min(max((time - 588n) / 7n, 0), 1) - min(max((time - 659n) / 1n, 0), 1))
vs1_1 s1_1 0 pwl(0 0 14n 0 15n {vdd} 52n {vdd} 53n 0)
vs2_1 s2_1 0 pwl(0 0 14n 0 15n {vdd} 130n {vdd} 131n 0)
vs1_2 s1_2 0 pwl(0 0 146n 0 147n {vdd} 184n {vdd} 185n 0)
vs2_2 s2_2 0 pwl(0 0 146n 0 147n {vdd} 262n {vdd} 263n 0)
vs1_3 s1_3 0 pwl(0 0 278n 0 279n {vdd} 316n {vdd} 317n 0)
vs2_3 s2_3 0 pwl(0 0 278n 0 279n {vdd} 394n {vdd} 395n 0)
vs1_4 s1_4 0 pwl(0 0 410n 0 411n {vdd} 448n {vdd} 449n 0)
vs2_4 s2_4 0 pwl(0 0 410n 0 411n {vdd} 526n {vdd} 527n 0)
vs1_5 s1_5 0 pwl(0 0 542n 0 543n {vdd} 580n {vdd} 581n 0)
vs2_5 s2_5 0 pwl(0 0 542n 0 543n {vdd} 658n {vdd} 659n 0)
vrd_1 rd_1 0 pwl(0 0 670n 0 671n {vdd} 698n {vdd} 699n 0)
vrd_2 rd_2 0 pwl(0 0 710n 0 711n {vdd} 738n {vdd} 739n 0)
vrd_3 rd_3 0 pwl(0 0 750n 0 751n {vdd} 778n {vdd} 779n 0)
vrd_4 rd_4 0 pwl(0 0 790n 0 791n {vdd} 818n {vdd} 819n 0)
vrd_5 rd_5 0 pwl(0 0 830n 0 831n {vdd} 858n {vdd} 859n 0)

* read amplifier: the bus is set to the baseline before each read, left floating, and its wires subtracted
vpre  pre  0 pwl(0 0 660n 0 661n 1 667n 1 668n 0 700n 0 701n 1 707n 1 708n 0 740n 0 741n 1 747n 1 748n 0 780n 0 781n 1 787n 1 788n 0 820n 0 821n 1 827n 1 828n 0)
sa    outa base pre 0 preset
sb    outb base pre 0 preset
.model preset sw vt=0.5 vh=0.1 ron=10 roff=1e15
ediff diff 0 outa outb 1

.control
tran 0.05n 860n
meas tran read1 find v(diff) at=696n
meas tran read2 find v(diff) at=736n
meas tran read3 find v(diff) at=776n
meas tran read4 find v(diff) at=816n
meas tran read5 find v(diff) at=856n
let read1_mv = read1 * 1e3
echo "level1_mv = 0"
echo "read1_mv = $&read1_mv"
let read2_mv = read2 * 1e3
echo "level2_mv = 160"
echo "read2_mv = $&read2_mv"
let read3_mv = read3 * 1e3
echo "level3_mv = 320"
echo "read3_mv = $&read3_mv"
let read4_mv = read4 * 1e3
echo "level4_mv = 480"
echo "read4_mv = $&read4_mv"
let read5_mv = read5 * 1e3
echo "level5_mv = 650"
echo "read5_mv = $&read5_mv"
.endc
.end
