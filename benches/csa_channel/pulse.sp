* pulse.sp: charge gain and rise time of the channel
xdut in out prst phdr ibias avdd 0 csa_channel
vdd   avdd  0 {vdd}
ibias avdd  ibias 10u
cdet  in    0 {cdet}

* reset, restore and charge
vprst prst  0 pwl(0 {vdd} 10n {vdd} 11n 0)
vphdr phdr  0 pwl(0 0 1n 1.0 12n 1.0 13n 0)
iqin  0     in pulse(0 {qin/2n} 162n 10p 10p 1.99n)

.csparam qin_c = {qin}

.control
save v(out) v(xdut.pre) i(vdd)
tran 0.1n 365n

* operating point just before the charge
meas tran supply find i(vdd) at=161.5n
meas tran pre_dc find v(xdut.pre) at=161.5n
* Magic's extraction renumbers M1's fingers, so the current from vdd stands in
* for M1's: its 350 to 450 uA plus about 95 uA of reference, bias and follower.
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
echo "pre_dc_v = $&pre_dc"

* step from just before the charge to 200 ns after it
meas tran out_before find v(out) at=161.9n
meas tran out_after find v(out) at=362n
let step = out_before - out_after
let level10 = out_before - 0.1 * step
let level90 = out_before - 0.9 * step
meas tran t10 when v(out)=$&level10 fall=1 td=161.9n
meas tran t90 when v(out)=$&level90 fall=1 td=161.9n
let gain_mv_fc = step * 1e3 / (qin_c * 1e15)
let rise_ns = (t90 - t10) * 1e9

if supply_ua < 440 or supply_ua > 550 or pre_dc < 1.1 or pre_dc > 1.45
  echo "window: operating point outside 440 to 550 uA and 1.1 to 1.45 V, no figure"
else
  echo "gain_mv_fc = $&gain_mv_fc"
  echo "rise_ns = $&rise_ns"
end
.endc
.end
