* channel_load.sp: the channel writing one sampling cell
* Two channels take the same charge; the cell hangs on the first one's OUT only

xload in1 out1 prst phdr ibias1 avdd 0 csa_channel
xbare in2 out2 prst phdr ibias2 avdd 0 csa_channel
xcell out1 s1 s2 0 outa outb avdd 0 cds_cell
vdd    avdd   0 {vdd}
ibias1 avdd   ibias1 10u
ibias2 avdd   ibias2 10u
cdet1  in1    0 {cdet}
cdet2  in2    0 {cdet}
rbusa  outa   0 1g
rbusb  outb   0 1g

* reset, restore, write and charge
vprst prst  0 pwl(0 {vdd} 10n {vdd} 11n 0)
vphdr phdr  0 pwl(0 0 1n 1.0 12n 1.0 13n 0)
vs1   s1    0 pwl(0 0 14n 0 15n {vdd} 52n {vdd} 53n 0)
vs2   s2    0 pwl(0 0 14n 0 15n {vdd} 130n {vdd} 131n 0)
iqin1 0     in1 pulse(0 {qin/2n} 60n 10p 10p 1.99n)
iqin2 0     in2 pulse(0 {qin/2n} 60n 10p 10p 1.99n)

.control
save v(out1) v(out2) v(xcell.a) v(xcell.b)
tran 0.05n 136n

* OUT's step while the cell samples, against the bare channel's
meas tran load_before find v(out1) at=51.5n
meas tran load_after find v(out1) at=129.5n
meas tran bare_before find v(out2) at=51.5n
meas tran bare_after find v(out2) at=129.5n
meas tran held_a find v(xcell.a) at=55n
meas tran held_b find v(xcell.b) at=135n
let load_step_mv = (load_before - load_after) * 1e3
let bare_step_mv = (bare_before - bare_after) * 1e3
let stored_mv = (held_a - held_b) * 1e3
let load_shift_mv = (bare_before - load_before) * 1e3
echo "load_step_mv = $&load_step_mv"
echo "bare_step_mv = $&bare_step_mv"
echo "stored_mv = $&stored_mv"
echo "load_shift_mv = $&load_shift_mv"
.endc
.end
