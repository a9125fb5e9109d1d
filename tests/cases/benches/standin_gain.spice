* standin_gain.spice: ideal charge amplifier of known gain
* PRE = 0.61 V - gain_open (IN - 0.61 V), Cf = 185.0888 fF from IN to PRE, OUT = follow PRE.
* The reset is a noiseless conductance of 2 mS from IN to PRE while PRST is high; the
* restore is CR from PHDR, whose 1 V fall lifts PRE to about 1.3 V. A diode-connected nfet
* outside the signal path draws 480 uA from AVDD and IBIAS sinks into 50 kOhm, so vdd gives
* 490 uA, inside the benches' window of 440 to 550 uA.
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
EOUT  OUT   AVSS  PRE   AVSS  {follow}
.ends
