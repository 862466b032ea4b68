* wiring_sum   two fingers, an end dummy and hand-written wiring
* per finger: D-G 2f, D-S 6f, D-VSS 0.25f, G-S 1f, G-VSS 0.125f, Cgg 3.125f, Cdd 8.25f
.subckt wiring_sum D G S VSS
X0 D__a G__a S__a VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p
+ ps=5.38u w=5u l=0.13u pre_layout=0
X1 S__b G__a D__b VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 S__c S__c S__c VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
Rw0 D D__a 0.5
Rw1 D__a D__b 4.5
Rw2 G G__a 0.5
Rw3 S S__b 0.5
Rw4 S__a S__b 2.25
Rw5 S__b S__c 1
Cw0 D__a G__a 1f
Cw1 G__a D__b 3f
Cw2 D__b S__a 7e-15
Cw3 S__b D__a 5f
Cw4 D__a VSS 0.5f
Cw5 G__a S__b 2f
Cw6 VSS G__a 0.25f
Cw7 S__a VSS 9f
.ends wiring_sum
