* {{ cell.name }}   current-reuse LNA core with a class-A follower, candidate {{ cell.candidate }}
* written by copse build from {{ source }}
{%- from "lna_core.spice.j2" import place, core, source_bias with context %}
.subckt {{ cell.name }} RFIN OUT IREF VDD VSS
{{ core() }}

* follower replica
{{- place("mpr", "b3",   source_bias(), "VDD",  "VDD") }}
{{- place("m3r", "b3",   "b3",   "s3r",  "VSS") }}
{{- place("rr",  "s3r",  "VSS",  "VSS") }}

* follower and its sink
{{- place("c3",  "g3",   "x") }}
{{- place("r3",  "g3",   "b3",   "VSS") }}
{{- place("m3",  "VDD",  "g3",   "OUT",  "VSS") }}
{{- place("r4",  "g4",   "IREF", "VSS") }}
{{- place("c4",  "g4",   "VSS") }}
{{- place("m4",  "OUT",  "g4",   "VSS",  "VSS") }}
.ends {{ cell.name }}
