* {{ cell }}: written by nousel.netlist from {{ source }}
.subckt {{ cell }} {{ ports | join(' ') }}
{% for name, nets, subcircuit in instances %}
x{{ name }} {{ nets | join(' ') }} {{ subcircuit }}
{% endfor %}
.ends {{ cell }}
