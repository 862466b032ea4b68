* {{ cell.name }}   rppd string, {{ cell.segments }} segments of {{ cell.width }} x {{ cell.length }} in series
* written by copse build from {{ source }}
.subckt {{ cell.name }} A B VSS
{# Keep one device per segment. LVS merges the string either way, but a single
   rppd of the summed length drops the inner end contacts and simulates low. -#}
{% for index in range(cell.segments) -%}
XR{{ index + 1 }} {{ "A" if loop.first else "n%d" % index }} {{ "B" if loop.last else "n%d" % (index + 1) }} VSS rppd w={{ cell.width }} l={{ cell.length }} b=0
{% endfor -%}
.ends {{ cell.name }}
