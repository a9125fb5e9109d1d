* follower_pocket.sp: small-signal gain of the pocket follower at 60 uA
xdut in out bias avdd 0 follower_pocket
vdd avdd 0 {vdd}
vin in 0 1.29 ac 1
iref avdd bias 60u
xref bias bias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=115.8 nf=12

.control
op
let sink_ua = (-i(vdd) - 60u) * 1e6
let out_v = v(out)
echo "sink_ua = $&sink_ua"
echo "out_v = $&out_v"
ac lin 1 1e3 1e3
let gain = mag(v(out))
echo "gain = $&gain"
.endc
.end
