startup bench of the block lna
* ==============================================================================
* startup.sp   supply current from zero bias, and after a supply step
* ==============================================================================
* Schematic study through signoff/study.toml. Every node starts at zero (uic)
* and the supply ramps in tramp; dvdd is added at tstep.

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

.param tramp = 1u
.param tstep = 3u
.param tstop = 4u
.param dvdd  = 10m

.csparam tstop = {tstop}
.csparam tstep = {tstep}

* ------------------------------------------------------------------------------
* Ramped supply, reference, block
* ------------------------------------------------------------------------------
* IREF follows the supply, because a current into an unpowered block would
* hold its diode up before the supply is there.

vdd   vdd  0     dc {vdd} pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep + 1n} {vdd + dvdd})
bref  vdd  iref  i = {iref} * min(1, max(0, v(vdd) / {vdd}))
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Off-chip network, ports at rest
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
set wr_vecnames
set wr_singlescale

* the operating point at the full supply (the dc value), for comparison
op
let idd = -1000 * i(vdd)
echo "op_idd_ma = $&idd"
destroy all

tran 1n $&tstop 0 1n uic
let idd = -1000 * i(vdd)
let step = 0 * time + tstep
wrdata startup.txt idd step
.endc

.end
