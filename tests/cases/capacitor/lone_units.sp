* lone_units.sp: three MiM units alone, by an ac current at 1 MHz
xone a 0 sky130_fd_pr__cap_mim_m3_1 w=9.47 l=9.47
xtwo b 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=12.05
xsix c 0 sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
vc c 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let one_ff = -imag(i(va)) / (2 * pi * 1e6) * 1e15
let two_ff = -imag(i(vb)) / (2 * pi * 1e6) * 1e15
let six_ff = -imag(i(vc)) / (2 * pi * 1e6) * 1e15
echo "one_ff = $&one_ff"
echo "two_ff = $&two_ff"
echo "six_ff = $&six_ff"
.endc
.end
