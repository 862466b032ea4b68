op bench of the block lna
* ==============================================================================
* op.sp   supply current and port voltages
* ==============================================================================

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Supply, reference, block
* ------------------------------------------------------------------------------
* IREF is drawn from the same supply, so i(vdd) holds the reference current.
* Only nets labelled in the top cell are printed; signoff renumbers devices.

vdd   vdd  0     {vdd}
iref  vdd  iref  {iref}
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Off-chip network, ports at DC
* ------------------------------------------------------------------------------

rs    p1   0     {rport}
cb1   p1   a1    {cblock}
la    a1   a2    {la}
rla   a2   rfin  {rla}
cp1   rfin 0     {cpad}
cp2   out  0     {cpad}
cb2   out  p2    {cblock}
rl    p2   0     {rport}

.control
op
let idd = -1000 * i(vdd)
echo "idd_ma = $&idd"
echo "rfin_v = $&v(rfin)"
echo "out_v = $&v(out)"
echo "iref_v = $&v(iref)"
.endc

.end
