* wiring_one_pmos   one PMOS finger, its source on the ring, 10 fF from drain to source
.subckt wiring_one_pmos D G VDD
X0 D__a G VDD__a VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Rw0 VDD VDD__a 1
Rw1 D D__a 1
Cw0 D__a VDD 10f
.ends wiring_one_pmos
