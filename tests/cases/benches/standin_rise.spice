* standin_rise.spice: ideal charge amplifier with one RC pole at OUT
* The amplifier of standin_gain.spice, with OUT following PRE through 1 kOhm into a
* capacitor of tau_out / 1 kOhm, so that OUT has a single pole of time constant tau_out.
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
* follower
EBUF  DRIVE AVSS  PRE   AVSS  1
ROUT  DRIVE OUT   1k    noisy=0
COUT  OUT   AVSS  {tau_out / 1000}
.ends
