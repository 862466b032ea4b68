p1db bench of the block lna
* ==============================================================================
* p1db.sp   one-tone compression at 1.8 GHz
* ==============================================================================

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* The tone sits on bin 18 of the 10 ns record. Each level settles for 10 ns,
* twice the 100 pF blocks' time constant with 50 ohm.

.param settle = 10n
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
* Source, off-chip network, load
* ------------------------------------------------------------------------------

vs    s    0     dc 0 sin(0 0 1.8g)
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

* available power, dBm
let levels = vector(6)
let levels[0] = -30
let levels[1] = -24
let levels[2] = -21
let levels[3] = -18
let levels[4] = -15
let levels[5] = -12
let tone = 1.8g

let stop = settle + record + 2 * tmax

let j = 0
while j < 6
  let level = levels[j]
  let amplitude = sqrt(8 * rport * 1e-3 * 10^(level / 10))
  alter @vs[sin] = [ 0 $&amplitude $&tone ]
  tran $&tmax $&stop $&settle $&tmax
  let f1 = 0 * time + tone
  let pav = 0 * time + level
  let span = 0 * time + record
  wrdata p1db_{$&j}.txt v(p2) f1 pav span
  destroy
  let j = j + 1
end
.endc

.end
