{#- lna_core.spice.j2   placing macro and the current-reuse core of every candidate -#}
{#- One line per kit device, per equal unit of a split cap_cmim, or per segment of
    an rppd string, whose segments run in series through nodes NAME_1, NAME_2... -#}
{%- macro place(name) %}
{%- set part = cell.parts[name] %}
{%- for index in range(part.count) %}
{%- set row = namespace(nodes="") %}
{%- for node in varargs %}
{%- if part.model == "rppd" and part.count > 1 and loop.index0 == 0 and index > 0 %}{% set node = "%s_%d" % (name, index) %}{% endif %}
{%- if part.model == "rppd" and part.count > 1 and loop.index0 == 1 and index < part.count - 1 %}{% set node = "%s_%d" % (name, index + 1) %}{% endif %}
{%- set row.nodes = row.nodes ~ "%-5s "|format(node) %}
{%- endfor %}
{%- set label = "X" ~ name.upper() ~ ("_%d" % (index + 1) if part.count > 1 else "") %}
{{ "%-7s"|format(label) }}{{ "%-24s"|format(row.nodes) }}{{ "%-13s"|format(part.model) }}
{%- if part.model == "rppd" %} w={{ part.w }} l={{ part.l }} b=0
{%- elif part.model == "cap_cmim" %} w={{ part.w }} l={{ part.l }}
{%- else %} w={{ part.w }} l={{ part.l }} ng={{ part.ng }}
{%- endif %}
{%- endfor %}
{%- endmacro %}

{#- Gate of the PMOS sources of the follower's replica -#}
{%- macro source_bias() %}{{ "pb" if cell.core == "first" else "pl" }}{% endmacro %}

{%- macro core() %}
{%- if cell.core == "held" %}
* core, the feedback DC-blocked by xcf
{{- place("m1",  "d1",   "RFIN", "VSS",  "VSS") }}
{{- place("m2",  "x",    "vc",   "d1",   "VSS") }}
{{- place("mp",  "x",    "gp",   "VDD",  "VDD") }}
{{- place("cp",  "RFIN", "gp") }}
{{- place("rbp", "gp",   "xg",   "VSS") }}
{{- place("cm",  "RFIN", "VSS") }}
{{- place("rf",  "x",    "xf",   "VSS") }}
{{- place("cf",  "RFIN", "xf") }}
{{- place("rg",  "RFIN", "IREF", "VSS") }}

* PMOS gate level
* xmp's gate is fed at DC from xg, a fixed drop under x, so that x sits at
* VDD - VSGp plus the drop and xmp keeps the same VSD at every supply.
{{- place("rv0", "x",    "xg",   "VSS") }}
{{- place("mns", "xg",   "IREF", "VSS",  "VSS") }}

* input bias
* IREF itself feeds xmnd, fingers of xm1 at its density, so xm1 carries IREF
* times the finger ratio. The diode is closed through the replica cascode xm2d,
* so that xmnd sits at VDS = d1 as xm1 does. The NMOS mirrors take the same
* 0.165 um length, as a PMOS-fed diode moved 1.54x with VDD.
{{- place("mnd", "dd",   "IREF", "VSS",  "VSS") }}
{{- place("m2d", "IREF", "vc",   "dd",   "VSS") }}
{{- place("cg",  "IREF", "VSS") }}

* reference, low density for the PMOS sources
{{- place("mn2", "pl",   "IREF", "VSS",  "VSS") }}
{{- place("mq0", "pl",   "pl",   "VDD",  "VDD") }}

* cascode gate
* vc = t + VGS2, with t a fixed drop on xrv2, so d1 stays near t at every
* supply and under the diode's VGS by more than xm2d's VDSsat.
{{- place("mp1", "vcd",  "pl",   "VDD",  "VDD") }}
{{- place("m2r", "vcd",  "vcd",  "t",    "VSS") }}
{{- place("rv2", "t",    "VSS",  "VSS") }}
{{- place("rc",  "vcd",  "vc",   "VSS") }}
{{- place("cvc", "vc",   "VSS") }}
{%- elif cell.core == "tracking" %}
* core
{{- place("m1",  "d1",   "RFIN", "VSS",  "VSS") }}
{{- place("m2",  "x",    "vc",   "d1",   "VSS") }}
{{- place("mp",  "x",    "gp",   "VDD",  "VDD") }}
{{- place("cp",  "RFIN", "gp") }}
{{- place("rbp", "gp",   "pb",   "VSS") }}
{{- place("cm",  "RFIN", "VSS") }}
{{- place("rf",  "x",    "RFIN", "VSS") }}
{{- place("rg",  "RFIN", "VSS",  "VSS") }}

* reference, and a low-density one for the PMOS sources
{{- place("mn0", "IREF", "IREF", "VSS",  "VSS") }}
{{- place("mn1", "pb",   "IREF", "VSS",  "VSS") }}
{{- place("mp0", "pb",   "pb",   "VDD",  "VDD") }}
{{- place("mn2", "pl",   "IREF", "VSS",  "VSS") }}
{{- place("mq0", "pl",   "pl",   "VDD",  "VDD") }}

* cascode gate
* xmp1 and xmn3 carry about equal currents, so the diode xm2r sits on the tap
* t of the x divider without moving it, and vc = t + VGS2.
{{- place("mp1", "vcd",  "pl",   "VDD",  "VDD") }}
{{- place("m2r", "vcd",  "vcd",  "t",    "VSS") }}
{{- place("mn3", "t",    "IREF", "VSS",  "VSS") }}
{{- place("rv1", "x",    "t",    "VSS") }}
{{- place("rv2", "t",    "VSS",  "VSS") }}
{{- place("rc",  "vcd",  "vc",   "VSS") }}
{{- place("cvc", "vc",   "VSS") }}
{%- else %}
* core
{{- place("m1",  "d1",   "RFIN", "VSS",  "VSS") }}
{{- place("m2",  "x",    "vc",   "d1",   "VSS") }}
{{- place("mp",  "x",    "gp",   "VDD",  "VDD") }}
{{- place("cp",  "RFIN", "gp") }}
{{- place("rbp", "gp",   "pb",   "VSS") }}
{{- place("cm",  "RFIN", "VSS") }}
{{- place("rf",  "x",    "RFIN", "VSS") }}
{{- place("rg",  "RFIN", "VSS",  "VSS") }}

* reference
{{- place("mn0", "IREF", "IREF", "VSS",  "VSS") }}
{{- place("mn1", "pb",   "IREF", "VSS",  "VSS") }}
{{- place("mp0", "pb",   "pb",   "VDD",  "VDD") }}
{{- place("mp1", "vc",   "pb",   "VDD",  "VDD") }}

* cascode gate
{{- place("rc",  "vc",   "vcd",  "VSS") }}
{{- place("mcd", "vcd",  "vcd",  "VSS",  "VSS") }}
{{- place("cvc", "vc",   "VSS") }}
{%- endif %}
{%- endmacro %}
