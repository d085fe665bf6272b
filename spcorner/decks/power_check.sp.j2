* {{ title }}
.lib '{{ mos_lib }}' {{ section }}
.temp {{ temp }}

{{ netlist }}
* SUPPLIES
* Only the cell hangs on vvdd. The inputs are driven by ideal sources, so the charge of the input
* pins is drawn from those sources and stays out of the measured energy.
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* CELL AND LOADS
xflop {{ nodes | join(' ') }} {{ cell }}
{% for load in loads -%}
{{ load.name }} {{ load.node }} 0 {{ load.farads }}
{% endfor %}
* INPUTS
vreset_b reset_b 0 pwl(0 0 {{ release }} 0 {{ release_end }} {{ vdd }})
vclk clk 0 pulse(0 {{ vdd }} {{ clock.delay }} {{ ramp }} {{ ramp }} {{ clock.width }} {{ clock.period }})
{% if data -%}
vd d 0 pulse(0 {{ vdd }} {{ data.delay }} {{ ramp }} {{ ramp }} {{ data.width }} {{ data.period }})
{% else -%}
vd d 0 0
{% endif %}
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
