* {{ cell.name }}   cap_cmim unit array, {{ cell.rows }} x {{ cell.columns }} units of {{ cell.unit_width }} x {{ cell.unit_length }}
* written by copse build from {{ source }}
.subckt {{ cell.name }} TOP BOT
{% for index in range(cell.rows * cell.columns) -%}
XC{{ index + 1 }} TOP BOT cap_cmim w={{ cell.unit_width }} l={{ cell.unit_length }}
{% endfor -%}
.ends {{ cell.name }}
