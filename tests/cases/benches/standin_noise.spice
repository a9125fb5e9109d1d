* standin_noise.spice: noiseless charge amplifier behind a noisy series resistor
* As standin_gain.spice, but the amplifier senses IN through RSERIES, which carries no
* current, so its thermal noise 4kTR adds to the input as a series voltage. Every other
* element is noiseless: controlled sources, noisy=0 and a behavioural reset.
.subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS
* bias
IM1   AVDD  DM1   480u
XM1   DM1   DM1   AVSS  AVSS  sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
RIB   IBIAS AVSS  50k   noisy=0
* amplifier
RSER  IN    SENSE {rseries}
VREF  REF   AVSS  0.61
EAMP  PRE   REF   SENSE REF   {-gain_open}
CF    IN    PRE   185.0888f
CR    IN    PHDR  130f
BRST  IN    PRE   i = (v(IN) - v(PRE)) * 1e-3 * (1 + tanh(20 * (v(PRST) - 0.9)))
* follower
EOUT  OUT   AVSS  PRE   AVSS  1
.ends
