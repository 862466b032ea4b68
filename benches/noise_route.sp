noise route of the block lna
* ==============================================================================
* noise_route.sp   output noise PSD and transfer from the source EMF
* ==============================================================================
* The second route to NF_mfb, run at the typical corner by the tests. The
* source resistor is held at 290 K through dtemp; the harness sets tcircuit.

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

.param tcircuit = 27

* ------------------------------------------------------------------------------
* Supply, reference, block
* ------------------------------------------------------------------------------

vdd   vdd  0     {vdd}
iref  vdd  iref  {iref}
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Source, off-chip network, load
* ------------------------------------------------------------------------------
* The load is a VCCS so that it adds no noise, as the terminated port of the
* two-port noise figure adds none.

vs    s    0     dc 0 ac 1
rs    s    p1    {rport} dtemp={16.85 - tcircuit}
cb1   p1   a1    {cblock}
la    a1   a2    {la}
rla   a2   rfin  {rla}
cp1   rfin 0     {cpad}
cp2   out  0     {cpad}
cb2   out  p2    {cblock}
gl    p2   0     p2   0   {1 / rport}

.control
set wr_vecnames
set wr_singlescale

noise v(p2) vs lin 201 0.8g 2.8g
setplot noise1
let psd = onoise_spectrum^2
wrdata route_psd.txt psd

ac lin 201 0.8g 2.8g
let gain = mag(v(p2))
wrdata route_gain.txt gain
.endc

.end
