noise bench of the block lna
* ==============================================================================
* noise.sp   spot noise figure over the band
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

* NF in dB with the source at the circuit temperature; the post script
* refers it to 290 K
sp lin 201 0.8g 2.8g 1
let nfdb = real(nf)
wrdata noise_band.txt nfdb
.endc

.end
