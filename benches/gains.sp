gains bench of the block lna
* ==============================================================================
* gains.sp   voltage gain of each stage at the band edges
* ==============================================================================
* Schematic only, through signoff/study.toml, because x is an inner net. The
* input gain is from the source EMF to RFIN, so a matched input reads -6 dB.

* off-chip values, written by copse build from the spec
.include $ROOT/build/benches/offchip.spice

* ------------------------------------------------------------------------------
* Supply, reference, block
* ------------------------------------------------------------------------------

vdd   vdd  0     {vdd}
iref  vdd  iref  {iref}
xdut  rfin out iref vdd 0 lna

* ------------------------------------------------------------------------------
* Source, off-chip network, load
* ------------------------------------------------------------------------------

vs    s    0     dc 0 ac 1
rs    s    p1    {rport}
cb1   p1   a1    {cblock}
la    a1   a2    {la}
rla   a2   rfin  {rla}
cp1   rfin 0     {cpad}
cp2   out  0     {cpad}
cb2   out  p2    {cblock}
rl    p2   0     {rport}

.control
ac lin 3 0.8g 2.8g
let front = db(v(rfin))
let core = db(v(xdut.x) / v(rfin))
let stage = db(v(p2) / v(xdut.x))
let value = front[0]
echo "input_0800_db = $&value"
let value = front[1]
echo "input_1800_db = $&value"
let value = front[2]
echo "input_2800_db = $&value"
let value = core[0]
echo "core_0800_db = $&value"
let value = core[1]
echo "core_1800_db = $&value"
let value = core[2]
echo "core_2800_db = $&value"
let value = stage[0]
echo "stage_0800_db = $&value"
let value = stage[1]
echo "stage_1800_db = $&value"
let value = stage[2]
echo "stage_2800_db = $&value"
.endc

.end
