* {{ title }}
.lib '{{ mos_lib }}' {{ section }}
.temp {{ temp }}

{{ netlist }}

* SUPPLIES
vdd vdd 0 {{ vdd }}
vdut vdd_dut 0 {{ vdd }}
vsdut vss_dut 0 0
vss vss 0 0

* DRIVER, INVERTER UNDER TEST AND ITS LOAD
{% for stage in stages -%}
{{ stage.name }} {{ stage.nodes | join(' ') }} {{ cell }}
{% endfor -%}
vsense drive a 0
vin in 0 pwl(0 0 {{ rise }} 0 {{ rise_end }} {{ vdd }} {{ fall }} {{ vdd }} {{ fall_end }} 0)

* OUTPUT HELD HIGH AND LOW FOR THE AC RUN
{% for stage in held -%}
{{ stage.name }} {{ stage.nodes | join(' ') }} {{ cell }}
{% endfor -%}
vheld_high_in in_high 0 0
vheld_high out_high 0 dc {{ vdd }} ac 1
vheld_low_in in_low 0 {{ vdd }}
vheld_low out_low 0 dc 0 ac 1

.control
set num_threads=1
option {{ options }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
* crowbar charge: forward current through the device that turns off
let supplied = -i(vdut)
let sunk = i(vsdut)
let crowbar_supplied = (supplied + abs(supplied)) / 2
let crowbar_sunk = (sunk + abs(sunk)) / 2
{% for measure in measures -%}
meas tran {{ measure }}
{% endfor -%}
ac lin 1 {{ frequency }} {{ frequency }}
let c_out_high = -imag(i(vheld_high)) / (2 * pi * {{ frequency }})
let c_out_low = -imag(i(vheld_low)) / (2 * pi * {{ frequency }})
print c_out_high c_out_low
echo "{{ sentinel }}"
.endc
.end
