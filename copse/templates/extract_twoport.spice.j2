* {{ device }} two-port noise at {{ corner.name }}, written by copse extract
.lib "{{ library }}" {{ section }}
.temp {{ corner.temp }}

* bias tees keep the 50 ohm ports off the DC bias
vgdc  gb  0  {{ pol * biases[0] }}
vddc  db  0  {{ pol * vds }}
lgate gb  g  1
ldrn  db  d  1
cgate p1  g  1
cdrn  p2  d  1
v1    p1  0  dc 0 ac 1 portnum 1 z0 50
v2    p2  0  dc 0 ac 0 portnum 2 z0 50
x1    d   g  0   0  {{ device }} w={{ width }} l={{ length }} ng={{ fingers }}

.control
set wr_vecnames
set wr_singlescale
{% for card in ("kit", "zero") %}
{% if card == "zero" %}
* series resistances at zero, one parameter a line
{% for name in zeroed %}
altermod x1:{{ model }} {{ name }}=0
{% endfor %}
{% endif %}
{% for bias in biases %}
alter vgdc dc = {{ pol * bias }}
op
wrdata op_{{ card }}_{{ loop.index0 }}.txt {% for name in op %}@n.x1.n{{ device }}[{{ name }}] {% endfor %}

sp lin {{ points }} {{ start }} {{ stop }} 1
let nfmin_db = real(nfmin)
let rn_ohm = real(rn)
let sopt_re = real(sopt)
let sopt_im = imag(sopt)
wrdata sp_{{ card }}_{{ loop.index0 }}.txt nfmin_db rn_ohm sopt_re sopt_im
{% endfor %}
{% endfor %}
.endc
.end
