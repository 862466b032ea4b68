margins bench of the block lna
* ==============================================================================
* margins.sp   VDS and VDSAT of every device, schematic only
* ==============================================================================

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* The record of ip3.sp at its louder level, -35 dBm available per tone, and
* its worst pair (0.90/1.00 GHz), where the gain is highest.

.param settle = 40n
.param tmax   = 4p
.param record = 10n
.param power  = -35

.csparam settle = {settle}
.csparam tmax   = {tmax}
.csparam record = {record}
.csparam power  = {power}
.csparam rport  = {rport}

* ------------------------------------------------------------------------------
* Supply, reference, block
* ------------------------------------------------------------------------------

vdd   vdd  0     {vdd}
iref  vdd  iref  {iref}
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Two-tone source, off-chip network, load
* ------------------------------------------------------------------------------

vs1   s1   0     dc 0 sin(0 0 0.9g)
vs2   s    s1    dc 0 sin(0 0 1.0g)
rs    s    p1    {rport}
cb1   p1   a1    {cblock}
la    a1   a2    {la}
rla   a2   rfin  {rla}
cp1   rfin 0     {cpad}
cp2   out  0     {cpad}
cb2   out  p2    {cblock}
rl    p2   0     {rport}

.control
set wr_vecnames
set wr_singlescale

* Devices are probed by name, which only a schematic run keeps. signoff
* inlines here the block's lists of transistors, written by copse build. PSP
* gives a PMOS its VDS and VDSAT with the signs of an NMOS, so both read
* positive.
.include $ROOT/build/benches/probes.spice

* operating point
op
set columns = ""
foreach device $nmos
  let {$device}_vds  = @n.xdut.{$device}.nsg13_lv_nmos[vds]
  let {$device}_vdss = @n.xdut.{$device}.nsg13_lv_nmos[vdss]
  set columns = ( $columns {$device}_vds {$device}_vdss )
end
foreach device $pmos
  let {$device}_vds  = @n.xdut.{$device}.nsg13_lv_pmos[vds]
  let {$device}_vdss = @n.xdut.{$device}.nsg13_lv_pmos[vdss]
  set columns = ( $columns {$device}_vds {$device}_vdss )
end
let x  = v(xdut.x)
let d1 = v(xdut.d1)
wrdata margins_op.txt vdd x d1 out $columns
destroy all

* two tones at the louder level
let amplitude = sqrt(8 * rport * 1e-3 * 10^(power / 10))
let stop = settle + record + 2 * tmax
alter @vs1[sin] = [ 0 $&amplitude 0.9g ]
alter @vs2[sin] = [ 0 $&amplitude 1.0g ]

save v(xdut.x) v(out)
foreach device $nmos
  save @n.xdut.{$device}.nsg13_lv_nmos[vds] @n.xdut.{$device}.nsg13_lv_nmos[vdss]
end
foreach device $pmos
  save @n.xdut.{$device}.nsg13_lv_pmos[vds] @n.xdut.{$device}.nsg13_lv_pmos[vdss]
end
tran $&tmax $&stop $&settle $&tmax

* record
foreach device $nmos
  let {$device}_vds  = @n.xdut.{$device}.nsg13_lv_nmos[vds]
  let {$device}_vdss = @n.xdut.{$device}.nsg13_lv_nmos[vdss]
end
foreach device $pmos
  let {$device}_vds  = @n.xdut.{$device}.nsg13_lv_pmos[vds]
  let {$device}_vdss = @n.xdut.{$device}.nsg13_lv_pmos[vdss]
end
let x = v(xdut.x)
let pav = 0 * time + power
wrdata margins_tran.txt x out pav $columns
.endc

.end
