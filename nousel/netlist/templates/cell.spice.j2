* {{ table.cell }}: written by nousel.netlist from {{ table.source }}
.subckt {{ table.cell }} {{ table.ports | join(' ') }}
{% for device in table.devices.values() %}
{% if device.kind == "mim" %}
X{{ device.name }} {{ device.plus }} {{ device.minus }} {{ device.model }} w={{ um(device.w) }} l={{ um(device.l) }}
{% else %}
X{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} {{ device.model }} w={{ um(device.w) }} l={{ um(device.l) }} ng=1
{% endif %}
{% endfor %}
.ends {{ table.cell }}
