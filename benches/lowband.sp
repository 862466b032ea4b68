lowband bench of the block lna
* ==============================================================================
* lowband.sp   input reflection and mu under the band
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

* the bias loops cross unity at a few MHz, below the stability row's 0.1 GHz
sp dec 50 0.1meg 100meg
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sp_low.txt s11r s11i s21r s21i s12r s12i s22r s22i
.endc

.end
