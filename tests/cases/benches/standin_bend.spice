* standin_bend.spice: ideal charge amplifier with a quadratic compression
* The amplifier of standin_gain.spice, with OUT = PRE + bend (pre_rest - PRE)^2, so that a
* drop D of PRE from its restored level pre_rest becomes a step of D - bend D^2 at OUT.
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
BOUT  OUT   AVSS  v = v(PRE) + {bend} * ({pre_rest} - v(PRE)) * ({pre_rest} - v(PRE))
.ends
