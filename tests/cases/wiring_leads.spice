* wiring_leads   two fingers and a dummy with hand-written lead networks
* by hand: gate 1.4 ohm (bridge), drain 1.0 ohm (3 || 1.5), source 2.0 ohm (0.5 + 1.5)
.subckt wiring_leads D G S VSS
X0 D__a G__t S__a VSS__a sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 S__a G__t D__b VSS__a sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 S__d S__d S__d VSS__a sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
Rw0 G G__p 1
Rw1 G G__q 2
Rw2 G__p G__t 2
Rw3 G__q G__t 1
Rw4 G__p G__q 1
Rw5 D D__a 3
Rw6 D D__m 1
Rw7 D__m D__b 0.5
Rw8 D__a D__b 10
Rw9 S S__m 0.5
Rw10 S__m S__a 1.5
Rw11 S S__d 0.1
Rw12 VSS VSS__a 0.2
.ends wiring_leads
