* reset_loop.sp: 10 fC into IN with the channel in reset
xdut in out prst phdr ibias avdd 0 csa_channel
vdd   avdd  0 {vdd}
ibias avdd  ibias 10u
cdet  in    0 {cdet}
vprst prst  0 {vdd}
vphdr phdr  0 1.0
iinj  0     in pulse(0 10u 1n 10p 10p 0.99n)

* tight tolerances for a response of about 0.7 mV
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
save v(in) @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
tran 5p 16n 0 5p
let m1_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id][0] * 1e6
echo "m1_ua = $&m1_ua"
linearize v(in)
let response = v(in) - v(in)[0]
wrdata response.txt response
.endc
.end
