ip3 bench of the block lna
* ==============================================================================
* ip3.sp   two-tone intermodulation, one tone pair a run
* ==============================================================================

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* Tones sit on exact bins of the 10 ns record, 100 MHz apart. The settle and
* the step were shown sufficient on the block (Core block and its benches, Section 3).

.param settle = 40n
.param tmax   = 4p
.param record = 10n
.param loud   = 3

.csparam settle = {settle}
.csparam tmax   = {tmax}
.csparam record = {record}
.csparam loud   = {loud}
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

* available power per tone, dBm; the first loud pairs also run at the higher
* level, and a search that reads the slope of the lowest pair only sets loud = 1
let levels = vector(2)
let levels[0] = -40
let levels[1] = -35

* two steps past the record, because the first point saved lies after the settle
let stop = settle + record + 2 * tmax

let i = 0
while i < 3
  let runs = 2
  if i >= loud
    let runs = 1
  end
  let j = 0
  while j < runs
    let fa = lower[i]
    let fb = lower[i] + spacing
    let level = levels[j]
    let amplitude = sqrt(8 * rport * 1e-3 * 10^(level / 10))
    alter @vs1[sin] = [ 0 $&amplitude $&fa ]
    alter @vs2[sin] = [ 0 $&amplitude $&fb ]
    tran $&tmax $&stop $&settle $&tmax
    let f1 = 0 * time + fa
    let f2 = 0 * time + fb
    let pav = 0 * time + level
    let span = 0 * time + record
    wrdata ip3_{$&i}_{$&j}.txt v(p2) f1 f2 pav span
    destroy
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
