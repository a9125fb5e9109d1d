* linearity.sp: integral nonlinearity from 10 to 120 fC
xdut in out prst phdr ibias avdd 0 csa_channel
vdd   avdd  0 {vdd}
ibias avdd  ibias 10u
cdet  in    0 {cdet}

* Five cycles of 370 ns, each a reset, a restore and one charge 150 ns after
* PHDR falls, read 200 ns after the charge.
vprst prst  0 pwl(0 {vdd} 10n {vdd} 11n 0
+ 370n 0 371n {vdd} 380n {vdd} 381n 0
+ 740n 0 741n {vdd} 750n {vdd} 751n 0
+ 1110n 0 1111n {vdd} 1120n {vdd} 1121n 0
+ 1480n 0 1481n {vdd} 1490n {vdd} 1491n 0)
vphdr phdr  0 pwl(0 0 1n 1.0 12n 1.0 13n 0
+ 370n 0 371n 1.0 382n 1.0 383n 0
+ 740n 0 741n 1.0 752n 1.0 753n 0
+ 1110n 0 1111n 1.0 1122n 1.0 1123n 0
+ 1480n 0 1481n 1.0 1492n 1.0 1493n 0)
iq1   0     in pulse(0 5u  162n  10p 10p 1.99n)
iq2   0     in pulse(0 15u 532n  10p 10p 1.99n)
iq3   0     in pulse(0 30u 902n  10p 10p 1.99n)
iq4   0     in pulse(0 45u 1272n 10p 10p 1.99n)
iq5   0     in pulse(0 60u 1642n 10p 10p 1.99n)

.control
save v(out) v(xdut.pre) i(vdd)
tran 0.1n 1845n
meas tran supply find i(vdd) at=161.5n
meas tran pre_dc find v(xdut.pre) at=161.5n
* Magic's extraction renumbers M1's fingers, so the current from vdd stands in
* for M1's: its 350 to 450 uA plus about 95 uA of reference, bias and follower.
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
echo "pre_dc_v = $&pre_dc"

* steps
meas tran before1 find v(out) at=161.9n
meas tran after1 find v(out) at=362n
meas tran before2 find v(out) at=531.9n
meas tran after2 find v(out) at=732n
meas tran before3 find v(out) at=901.9n
meas tran after3 find v(out) at=1102n
meas tran before4 find v(out) at=1271.9n
meas tran after4 find v(out) at=1472n
meas tran before5 find v(out) at=1641.9n
meas tran after5 find v(out) at=1842n
compose charge values 10 30 60 90 120
let step = charge * 0
let step[0] = before1 - after1
let step[1] = before2 - after2
let step[2] = before3 - after3
let step[3] = before4 - after4
let step[4] = before5 - after5

* least-squares line through the five steps
let charge_mean = mean(charge)
let step_mean = mean(step)
let slope = mean((charge - charge_mean) * (step - step_mean)) / mean((charge - charge_mean) ^ 2)
let offset = step_mean - slope * charge_mean
let inl_pct = vecmax(abs(step - offset - slope * charge)) / step[4] * 100
if supply_ua < 440 or supply_ua > 550 or pre_dc < 1.1 or pre_dc > 1.45
  echo "window: operating point outside 440 to 550 uA and 1.1 to 1.45 V, no figure"
else
  echo "inl_pct = $&inl_pct"
end
.endc
.end
