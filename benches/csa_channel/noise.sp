* noise.sp: equivalent noise charge behind a CR-RC shaper
xdut in out prst phdr ibias avdd 0 csa_channel
vdd   avdd  0 {vdd}
ibias avdd  ibias 10u
cdet  in    0 {cdet}

* reset, restore and a test charge of 5 fC; the dc values hold acquisition for .op
vprst prst  0 dc 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vphdr phdr  0 dc 0 pwl(0 0 1n 1.0 12n 1.0 13n 0)
iqin  0     in dc 0 ac 1 pulse(0 2.5u 162n 10p 10p 1.99n)

* servo: about 1 nS from OUT into IN, unity loop gain near 0.9 kHz
vbase base  0 0
gservo 0    in out base {servo}

* CR-RC shaper, tau 50 ns, built from noiseless controlled sources
ebuf  s0    0 out 0 1
cdiff s0    s1 1p
gdiff s1    0 s1 0 20u
ebuf2 s2    0 s1 0 1
gint  s2    s3 s2 s3 20u
cint  s3    0 1p

* The shaper is held at zero until 160 ns in the transient, so that the tail
* of the restore step does not add to the peak. Time is zero in .op and .noise.
bhold1 s1   0 i = (time > 1p && time < 160n) ? v(s1) : 0
bhold3 s3   0 i = (time > 1p && time < 160n) ? v(s3) : 0

.param servo = 0
.csparam qtest = 5f

.control
* shaper peak for one electron, servo open
tran 0.1n 400n
meas tran out_base find v(out) at=161.5n
meas tran shaper_base find v(s3) at=161.5n
meas tran shaper_min min v(s3) from=162n to=400n
let peak_per_e = (shaper_base - shaper_min) * 1.602177e-19 / qtest
set peak_per_e = $&peak_per_e
let peak_uv_per_e = peak_per_e * 1e6
echo "peak_uv_per_e = $&peak_uv_per_e"

* acquisition point held by the servo
alter vbase dc = out_base
alter @gservo[gain] = 1n
op
* Magic's extraction renumbers M1's fingers, so the current from vdd stands in
* for M1's: its 350 to 450 uA plus about 95 uA of reference, bias and follower.
let supply_ua = -i(vdd) * 1e6
let pre_dc_v = v(xdut.pre)
echo "supply_ua = $&supply_ua"
set supply_ua = $&supply_ua
set pre_dc_v = $&pre_dc_v
echo "pre_dc_v = $&pre_dc_v"

noise v(s3) iqin dec 20 1k 1g 1
setplot noise2
let enc_e = onoise_total / $peak_per_e
if $supply_ua < 440 or $supply_ua > 550 or $pre_dc_v < 1.1 or $pre_dc_v > 1.45
  echo "window: operating point outside 440 to 550 uA and 1.1 to 1.45 V, no figure"
else
  echo "enc_e = $&enc_e"
  print all
end
.endc
.end
