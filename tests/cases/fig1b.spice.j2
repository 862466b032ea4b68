* Fig. 1(b) of "Low-Noise Amplifier Design for Ultrawideband Radio": series La,
* shunt Cb, an ideal transconductance and the noise sources of Section II-B.
* A testbench of the analysis, written here; its ideal elements never reach a block.
.temp 16.85

* source and network
vin   s   0   dc 0 ac 1
rs    s   a   {{ rs }}
la    a   g   {{ la }}
cb    g   0   {{ cb }}

* transconductance into a sensed short
gtran d   0   g   0   {{ gm }}
vd    d   0   0
hout  out 0   vd  1

* drain noise: thermal current of 1 / (gamma gd0), copied into the drain
rd    nd  0   {{ rd }}
vnd   nd  0   0
fd    d   0   vnd 1

* correlated gate noise, j w Ck id, leaving the gate
hx    x   0   vnd 1
ck    x   y   {{ ck }}
vy    y   0   0
fgc   g   0   vy  1

* uncorrelated gate noise, j w Cgs times the thermal voltage of Ru
ru    u   0   {{ ru }}
eu    u2  0   u   0   1
cu    u2  z   {{ cgs }}
vz    z   0   0
fgu   g   0   vz  1

.control
set wr_vecnames
set wr_singlescale
noise v(out) vin lin {{ points }} {{ start }} {{ stop }}
setplot noise1
let factor = inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * {{ rs }})
wrdata factor.txt factor
.endc
.end
