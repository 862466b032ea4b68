* wiring_one_device   one finger and 10 fF of wiring from drain to gate
.subckt wiring_one_device D G S VSS
X0 D__a G__a S__a VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Rw0 G G__a 1
Rw1 D D__a 1
Rw2 S S__a 1
Cw0 D__a G__a 10f
.ends wiring_one_device
