* standin_supply.spice: ideal charge amplifier drawing a known supply current
* The amplifier of standin_gain.spice; AVDD feeds the diode's 480 uA and a load of load_ua,
* and IBIAS takes the bench's 10 uA into 50 kOhm, so the channel draws 490 uA + load_ua.
.subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS
* bias
IM1   AVDD  DM1   480u
XM1   DM1   DM1   AVSS  AVSS  sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
RIB   IBIAS AVSS  50k   noisy=0
* amplifier
VREF  REF   AVSS  0.61
EAMP  PRE   REF   IN    REF   {-gain_open}
CF    IN    PRE   185.0888f
CR    IN    PHDR  130f
BRST  IN    PRE   i = (v(IN) - v(PRE)) * 1e-3 * (1 + tanh(20 * (v(PRST) - 0.9)))
* load
ILOAD AVDD  AVSS  {load_ua * 1e-6}
* follower
EOUT  OUT   AVSS  PRE   AVSS  1
.ends
