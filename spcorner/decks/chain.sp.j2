* {{ title }}
.lib '{{ mos_lib }}' {{ section }}
.temp {{ temp }}

{{ netlist }}

* SUPPLIES
vdd vdd 0 {{ vdd }}
vss vss 0 0

* CHAIN
{% for stage in stages -%}
{{ stage.name }} {{ stage.nodes | join(' ') }} {{ cell }}
{% endfor %}
* STIMULUS
vin in 0 pwl(0 0 {{ rise }} 0 {{ rise_end }} {{ vdd }} {{ fall }} {{ vdd }} {{ fall_end }} 0)

.control
set num_threads=1
option {{ options }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for measure in measures -%}
meas tran {{ measure }}
{% endfor -%}
echo "{{ sentinel }}"
.endc
.end
