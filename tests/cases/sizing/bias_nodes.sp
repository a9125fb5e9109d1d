* bias_nodes.sp: the channel's bias nodes at the operating point in reset
xdut in out prst phdr ibias avdd 0 csa_channel
vdd   avdd  0 {vdd}
ibias avdd  ibias 10u
cdet  in    0 {cdet}
vprst prst  0 {vdd}
vphdr phdr  0 1.0

.control
op
echo "ibias_v = $&v(ibias)"
echo "vbp_v = $&v(xdut.vbp)"
echo "vbl_v = $&v(xdut.vbl)"
echo "vbpc_v = $&v(xdut.vbpc)"
echo "vcn_v = $&v(xdut.vcn)"
.endc
.end
