* {{ cell.name }}   current-reuse LNA core with complementary followers, candidate {{ cell.candidate }}
* written by copse build from {{ source }}
{%- from "lna_core.spice.j2" import place, core, source_bias with context %}
.subckt {{ cell.name }} RFIN OUT IREF VDD VSS
{{ core() }}

* pull-up follower
{{- place("c3",  "g3",   "x") }}
{{- place("r3",  "g3",   "VDD",  "VSS") }}
{{- place("m3",  "d3n",  "g3",   "OUT",  "VSS") }}
{{- place("rdn", "VDD",  "d3n",  "VSS") }}

* pull-down follower in its own well, coupled to OUT
{{- place("c3p", "x",    "g3p") }}
{{- place("r3p", "g3p",  "VSS",  "VSS") }}
{{- place("m3p", "d3p",  "g3p",  "sp",   "sp") }}
{{- place("rdp", "d3p",  "VSS",  "VSS") }}
{{- place("co",  "sp",   "OUT") }}

* sink at OUT, driven from the pull-down drain
{{- place("c4",  "g4",   "d3p") }}
{{- place("r4",  "g4",   "IREF", "VSS") }}
{{- place("m4",  "OUT",  "g4",   "VSS",  "VSS") }}

* source into sp, driven from the pull-up drain
{{- place("c5",  "d3n",  "g5") }}
{{- place("r5",  "g5",   source_bias(), "VSS") }}
{{- place("m5",  "sp",   "g5",   "VDD",  "VDD") }}
.ends {{ cell.name }}
