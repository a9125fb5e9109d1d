* mos_capacitor.sp: gate capacitance in inversion against its design value
xdut g 0 mos_capacitor
vg g 0 1.2 ac 1

.control
* design value in fF: 7.6839 fF/um2 in inversion at 1.2 V (BSIM4 capMod 2, from the tt bin)
* x 96.8 x 3.98 um2 + 2 x 0.2449 fF/um x 96.8 um, as husaro.moscap computes it
let design_ff = 3007.91
ac lin 1 1e4 1e4
let c_ff = abs(imag(i(vg))) / (2 * pi * 1e4) * 1e15
let error_pct = abs(c_ff - design_ff) / design_ff * 100
echo "c_ff = $&c_ff"
echo "error_pct = $&error_pct"
.endc
.end
