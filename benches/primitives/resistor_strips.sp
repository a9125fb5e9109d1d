* resistor_strips.sp: A-B resistance against the design value
* The design value is the kit's tt model of sky130_fd_pr__res_high_po at the
* simulation temperature, for STRIPS strips of LENGTH um in series:
*   weff  = 0.35 + dw - 0.0672 * (0.69 - 0.35)
*   strip = sheet * (length + dl) / weff * (1 + tc1 (T - 30) + tc2 (T - 30)^2)
*         + head / (weff + head_dw)
* The body carries the model's temperature coefficients and the head has none.
* Process corners move the width and so stay in the error figure.
* error_pct is rounded to 0.0001 %, so an exact match prints 0, not a stray 1e-11.
.param strips  = 14
.param length  = 40
.param sheet   = 325.0
.param head    = 345.8312
.param dl      = 0.247
.param dw      = -0.001
.param head_dw = 0.1558
.param tc1     = 0.514e-3
.param tc2     = 0.122e-5
.param weff    = {0.35 + dw - 0.0672 * (0.69 - 0.35)}

xdut a b 0 resistor_strips
iforce 0 a dc 1u
vb b 0 0
bdesign design 0 v = strips * (sheet * (length + dl) / weff * (1 + tc1 * (temper - 30) + tc2 * (temper - 30) * (temper - 30)) + head / (weff + head_dw))
rdesign design 0 1

.control
op
let r_kohm = (v(a) - v(b)) / i(vb) / 1000
let design_kohm = v(design) / 1000
let deviation_pct = 100 * (r_kohm - design_kohm) / design_kohm
let error_pct = floor(abs(deviation_pct) * 1e4 + 0.5) / 1e4
echo "r_kohm = $&r_kohm"
echo "design_kohm = $&design_kohm"
echo "deviation_pct = $&deviation_pct"
echo "error_pct = $&error_pct"
.endc
.end
