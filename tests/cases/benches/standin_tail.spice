* standin_tail.spice: charge amplifier with a known tail after reset
* The amplifier of standin_gain.spice, with OUT = PRE + tail_v exp(-(t - 600 ns) / tail_tau)
* from 600 ns on, after the fourth reset of reset.sp (584 to 595 ns) and its restore
* (PHDR falls 596 to 597 ns). The tail rises over 598 to 600 ns, so that OUT has no step.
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
BOUT  OUT   AVSS  v = v(PRE) + {tail_v} * min(max((time - 598e-9) / 2e-9, 0), 1)
+                 * exp(-max(time - 600e-9, 0) / {tail_tau})
.ends
