* {{ plan.name }}   {{ about }}
* written by copse build from {{ source }}
.subckt {{ plan.name }} {{ ports|join(" ") }}
{% if plan.kind == "mos_array" %}
{% for device in plan.devices -%}
{{ "%-6s"|format(device.name.upper()) }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ plan.model }} w={{ spice(device.finger_width * device.fingers) }} l={{ spice(device.length) }} ng={{ device.fingers }}
{% endfor %}
* end dummies of each row, off and shorted, as drawn
{% for drain, gate, source, bulk, device in dummies -%}
{{ "%-6s"|format("XD%d" % loop.index) }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ plan.model }} w={{ spice(device.finger_width) }} l={{ spice(device.length) }} ng=1
{% endfor %}
{% elif plan.kind == "rppd_string" %}
{% for segment in plan.segments -%}
{{ "%-6s"|format(segment.name.upper()) }} {{ segment.first }} {{ segment.second }} {{ plan.bulk }} rppd w={{ spice(plan.width) }} l={{ spice(segment.length) }} b=0
{% endfor %}
* a dummy segment each side, both ends on the ring
{% for side in ("L", "R") -%}
{{ "%-6s"|format("XD" ~ side) }} {{ plan.bulk }} {{ plan.bulk }} {{ plan.bulk }} rppd w={{ spice(plan.width) }} l={{ spice(plan.segments[0].length) }} b=0
{% endfor %}
{% else %}
{% for unit in plan.units -%}
{{ "%-6s"|format(unit.upper()) }} {{ plan.top }} {{ plan.bottom }} cap_cmim w={{ spice(plan.unit_width) }} l={{ spice(plan.unit_length) }}
{% endfor %}
{% endif %}
.ends {{ plan.name }}
