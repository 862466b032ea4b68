{#- lna_core.spice.j2   placing macro and the current-reuse core of every candidate -#}
{#- One line per kit device, or per equal unit of a split cap_cmim. -#}
{%- macro place(name) %}
{%- set part = cell.parts[name] %}
{%- set row = namespace(nodes="") %}
{%- for node in varargs %}{% set row.nodes = row.nodes ~ "%-6s"|format(node) %}{% endfor %}
{%- for index in range(part.count) %}
{%- set label = "X" ~ name.upper() ~ ("_%d" % (index + 1) if part.count > 1 else "") %}
{{ "%-7s"|format(label) }}{{ "%-24s"|format(row.nodes) }}{{ "%-13s"|format(part.model) }}
{%- if part.model == "rppd" %} w={{ part.w }} l={{ part.l }} b=0
{%- elif part.model == "cap_cmim" %} w={{ part.w }} l={{ part.l }}
{%- else %} w={{ part.w }} l={{ part.l }} ng={{ part.ng }}
{%- endif %}
{%- endfor %}
{%- endmacro %}

{#- Gate of the PMOS sources of the follower's replica -#}
{%- macro source_bias() %}{{ "pl" if cell.core == "tracking" else "pb" }}{% endmacro %}

{%- macro core() %}
{%- if cell.core == "tracking" %}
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
