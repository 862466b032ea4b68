sp bench of the block lna
* ==============================================================================
* sp.sp   S-parameters over the band and for stability
* ==============================================================================

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Supply, reference, block
* ------------------------------------------------------------------------------

vdd   vdd  0     {vdd}
iref  vdd  iref  {iref}
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Off-chip network and ports
* ------------------------------------------------------------------------------

vp1   p1   0     dc 0 ac 1 portnum 1 z0 {rport}
cb1   p1   a1    {cblock}
la    a1   a2    {la}
rla   a2   rfin  {rla}
cp1   rfin 0     {cpad}
cp2   out  0     {cpad}
cb2   out  p2    {cblock}
vp2   p2   0     dc 0 ac 0 portnum 2 z0 {rport}

.control
set wr_vecnames
set wr_singlescale

* band, 10 MHz steps
sp lin 201 0.8g 2.8g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sp_band.txt s11r s11i s21r s21i s12r s12i s22r s22i

* stability, 0.1 to 10 GHz
sp dec 50 0.1g 10g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sp_wide.txt s11r s11i s21r s21i s12r s12i s22r s22i
.endc

.end
