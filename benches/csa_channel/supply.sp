* supply.sp: current drawn by one channel in reset
xdut in out prst phdr ibias avdd 0 csa_channel
vdd   avdd  0 {vdd}
ibias avdd  bias_in 10u
vbias bias_in ibias 0
cdet  in    0 {cdet}
vprst prst  0 {vdd}
vphdr phdr  0 1.0

.control
op
let pre_dc_v = v(xdut.pre)
* The reference source hangs on avdd, so the current from vdd already holds
* the 10 uA into IBIAS: the sum of the currents into AVDD and IBIAS.
let current_ua = -i(vdd) * 1e6
echo "pre_dc_v = $&pre_dc_v"

* In reset the preamplifier output sits at the input's level, so its window
* here is that of M1's gate, not the 1.1 to 1.45 V of acquisition.
* Magic's extraction renumbers M1's fingers, so the current from vdd stands in
* for M1's: its 350 to 450 uA plus about 95 uA of reference, bias and follower.
if current_ua < 440 or current_ua > 550 or pre_dc_v < 0.45 or pre_dc_v > 0.8
  echo "window: operating point outside 440 to 550 uA and 0.45 to 0.8 V, no figure"
else
  echo "current_ua = $&current_ua"
end
.endc
.end
