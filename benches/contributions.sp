contributions bench of the block lna
* ==============================================================================
* contributions.sp   output noise of each element at three frequencies
* ==============================================================================
* Schematic only, through signoff/study.toml. The source resistor stays at the
* circuit temperature; the post script refers its share to 290 K.

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Supply, reference, block
* ------------------------------------------------------------------------------

vdd   vdd  0     {vdd}
iref  vdd  iref  {iref}
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Source, off-chip network, noiseless load
* ------------------------------------------------------------------------------

vs    s    0     dc 0 ac 1
rs    s    p1    {rport}
cb1   p1   a1    {cblock}
la    a1   a2    {la}
rla   a2   rfin  {rla}
cp1   rfin 0     {cpad}
cp2   out  0     {cpad}
cb2   out  p2    {cblock}
gl    p2   0     p2   0   {1 / rport}

.control
* band edges and the doublet's peak of weight
noise v(p2) vs lin 1 0.8g 0.8g 1
print all > contributions_0.txt
destroy
noise v(p2) vs lin 1 1.4g 1.4g 1
print all > contributions_1.txt
destroy
noise v(p2) vs lin 1 2.8g 2.8g 1
print all > contributions_2.txt
.endc

.end
