* switch_across.sp: capacitance of the open reset switch between IN and PRE
xr in prst pre 0 sky130_fd_pr__nfet_01v8 L={l} W={w} nf=2
vin  in   0 dc 0.61 ac 1
vrst prst 0 0
vpre pre  0 1.29

.control
ac lin 1 1meg 1meg
let across = -imag(i(vpre)) / (2 * pi * 1e6) * 1e15
echo "across_ff = $&across"
.endc
.end
