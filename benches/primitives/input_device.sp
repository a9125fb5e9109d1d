* input_device.sp: transconductance of M1 at 400 uA
xdut d g 0 input_device
vd d 0 0.8
vg g 0 0.5

.control
dc vg 0.30 0.90 1m
let id = -i(vd)
let gm = deriv(id)
meas dc vgs find v(g) when id=400u
meas dc gm_at find gm when id=400u
let gm_ms = gm_at * 1000
let vgs_mv = vgs * 1000
echo "gm_ms = $&gm_ms"
echo "vgs_mv = $&vgs_mv"
.endc
.end
