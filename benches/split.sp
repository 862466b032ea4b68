split bench of the block lna
* ==============================================================================
* split.sp   IM3 at the core output and at OUT, schematic only
* ==============================================================================

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* The record of ip3.sp at its lower level. The core output x is an inner net,
* so this bench runs only through signoff/study.toml.

.param settle = 40n
.param tmax   = 4p
.param record = 10n

.csparam settle = {settle}
.csparam tmax   = {tmax}
.csparam record = {record}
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

* pairs 0.90/1.00, 1.80/1.90 and 2.60/2.70 GHz, so every IM3 product is in band
let lower = vector(3)
let lower[0] = 0.9g
let lower[1] = 1.8g
let lower[2] = 2.6g
let spacing = 0.1g

* available power per tone, dBm
let level = -40

* two steps past the record, because the first point saved lies after the settle
let stop = settle + record + 2 * tmax

let i = 0
while i < 3
  let fa = lower[i]
  let fb = lower[i] + spacing
  let amplitude = sqrt(8 * rport * 1e-3 * 10^(level / 10))
  alter @vs1[sin] = [ 0 $&amplitude $&fa ]
  alter @vs2[sin] = [ 0 $&amplitude $&fb ]
  tran $&tmax $&stop $&settle $&tmax
  let f1 = 0 * time + fa
  let f2 = 0 * time + fb
  let pav = 0 * time + level
  let span = 0 * time + record
  wrdata split_{$&i}.txt v(p2) v(xdut.x) f1 f2 pav span
  destroy
  let i = i + 1
end
.endc

.end
