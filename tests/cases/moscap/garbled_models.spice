* garbled copy of a kit bin: cgso is an expression the library cannot read
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 1E-6
+ wmax = 1E-3 epsrox = 3.9 toxe = 4.148E-9
+ cgso = {2.449068e-10*sw_unknown} cgdo = 2.449068e-10
.ends sky130_fd_pr__nfet_01v8
