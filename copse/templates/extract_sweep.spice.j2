* {{ device }} sweep at {{ corner.name }}, written by copse extract
.lib "{{ library }}" {{ section }}
.temp {{ corner.temp }}

* lone device at the fixed VDS
vd    d   0  {{ pol * vds }}
vg    g   0  {{ pol * vgs[0] }}
x1    d   g  0   0  {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}

* cascode pair; a DC servo on the cascode gate holds M1 at the same VDS, and
* the 1 F capacitor grounds that gate at every other frequency
vdd   dd  0  {{ pol * corner.vdd }}
vt    vt  0  {{ pol * vds }}
x2    m   g  0   0  {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}
x3    dd  vc m   0  {{ device }} w={{ cascode_width }} l={{ length }} ng={{ cascode_fingers }}
eservo es 0  vt  m  1000
rservo es vc 1
cservo vc 0  1

.control
set wr_vecnames
set wr_singlescale
save {% for name in single %}@n.x1.n{{ device }}[{{ name }}] {% endfor %}{% for name in pair %}@n.x2.n{{ device }}[{{ name }}] {% endfor %}@n.x3.n{{ device }}[gm] @n.x3.n{{ device }}[gmb] v(m)
dc vg {{ pol * vgs[0] }} {{ pol * vgs[-1] }} {{ pol * step }}
wrdata sweep.txt {% for name in single %}@n.x1.n{{ device }}[{{ name }}] {% endfor %}{% for name in pair %}@n.x2.n{{ device }}[{{ name }}] {% endfor %}@n.x3.n{{ device }}[gm] @n.x3.n{{ device }}[gmb] v(m)

* gd0 at VDS = 0
alter vd dc = 0
dc vg {{ pol * vgs[0] }} {{ pol * vgs[-1] }} {{ pol * step }}
wrdata zero.txt @n.x1.n{{ device }}[gds] @n.x1.n{{ device }}[ids]
.endc
.end
