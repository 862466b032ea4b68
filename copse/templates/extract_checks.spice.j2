* {{ device }} second routes at {{ corner.name }}, written by copse extract
.lib "{{ library }}" {{ section }}
.temp {{ corner.temp }}

* lone device, both terminals AC-grounded by their sources; the current-
* controlled sources turn the drain and gate currents into output voltages
vd    d   0  {{ pol * vds }}
vg    g   0  {{ pol * vgs }} ac 1
x1    d   g  0   0  {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}
hdrn  nd  0  vd  1
hgate ng  0  vg  1

* cascode pair under the same servo as the sweep
vgc   gc  0  {{ pol * vgs }} ac 1
vdd   dd  0  {{ pol * corner.vdd }}
vt    vt  0  {{ pol * vds }}
x2    m   gc 0   0  {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}
x3    dd  vc m   0  {{ device }} w={{ cascode_width }} l={{ length }} ng={{ cascode_fingers }}
eservo es 0  vt  m  1000
rservo es vc 1
cservo vc 0  1

.control
set wr_vecnames
set wr_singlescale

* series resistances of the lone device at zero, one parameter a line
{% for name in zeroed %}
altermod x1:{{ model }} {{ name }}=0
{% endfor %}

op
wrdata op.txt {% for name in single %}@n.x1.n{{ device }}[{{ name }}] {% endfor %}{% for name in pair %}@n.x2.n{{ device }}[{{ name }}] {% endfor %}@n.x3.n{{ device }}[gm] @n.x3.n{{ device }}[gmb]

ac lin 1 {{ ac_frequency }} {{ ac_frequency }}
let cin_ac = imag(-i(vgc)) / (2 * pi * {{ ac_frequency }})
let ft_ac = abs(i(vd) / i(vg)) * {{ ac_frequency }}
wrdata ac.txt cin_ac ft_ac

noise v(nd) vg lin 1 {{ noise_frequency }} {{ noise_frequency }}
let drain_psd = onoise_spectrum * onoise_spectrum
wrdata drain.txt drain_psd

noise v(ng) vg lin 1 {{ noise_frequency }} {{ noise_frequency }}
let gate_psd = onoise_spectrum * onoise_spectrum
wrdata gate.txt gate_psd

save all @n.x1.n{{ device }}[gm] @n.x1.n{{ device }}[gds]
dc vg {{ pol * (vgs - difference) }} {{ pol * (vgs + difference) }} {{ pol * difference }}
let drain_current = abs(i(vd))
wrdata step.txt drain_current @n.x1.n{{ device }}[gm]

dc vd {{ pol * (vds - difference) }} {{ pol * (vds + difference) }} {{ pol * difference }}
let drain_current = abs(i(vd))
wrdata output.txt drain_current @n.x1.n{{ device }}[gds]

dc vd {{ -difference }} {{ difference }} {{ difference }}
let drain_current = -i(vd)
wrdata zero.txt drain_current @n.x1.n{{ device }}[gds]
.endc
.end
