* {{ title }}
.lib '{{ mos_lib }}' {{ section }}
.temp {{ temp }}
.param vdd={{ vdd }}

{{ netlist }}
* SUPPLIES
{% for supply in supplies -%}
{{ supply.name }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor -%}
vvss vss 0 0

* INSTANCES
{% for instance in instances -%}
{{ instance.name }} {{ instance.nodes | join(' ') }} {{ cell }}
{% endfor %}
* LOADS
{% for load in loads -%}
{{ load.name }} {{ load.node }} 0 {{ load.farads }}
{% endfor %}
* STIMULI
{% for source in sources -%}
{{ source.name }} {{ source.node }} 0 pwl({{ source.points[0][0] }} {{ source.points[0][1] }}
{% for time, volts in source.points[1:] -%}
+ {{ time }} {{ volts }}
{% endfor -%}
+ )
{% endfor %}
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
