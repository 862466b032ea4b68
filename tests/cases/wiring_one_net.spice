* wiring_one_net   a wiring capacitor between two nodes of the drain
.subckt wiring_one_net D G S VSS
X0 D__a G__a S__a VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Rw0 D D__a 1
Rw1 G G__a 1
Rw2 S S__a 1
Cw0 D__a G__a 1f
Cw1 D__a D__b 2f
.ends wiring_one_net
