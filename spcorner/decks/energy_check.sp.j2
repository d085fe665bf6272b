* {{ cell }} whole-cell energy of two clock edges, each output loaded
.lib '{{ mos_lib }}' mos_tt
.temp {{ temp }}

{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
xdut {{ nodes }} {{ cell }}
{% for source in held -%}
{{ source.name }} {{ source.node }} 0 {{ source.volts }}
{% endfor -%}
cq q 0 {{ load_q }}
cqn qn 0 {{ load_qn }}
vrb rb 0 pwl(0 0 {{ release }} 0 {{ release + fast }} {{ vdd }})
vd d 0 pwl(0 {{ vdd }} {{ data_fall }} {{ vdd }} {{ data_fall + fast }} 0)
vclk clk 0 pwl(0 0 {{ first }} 0 {{ first + ramp }} {{ vdd }} {{ clock_fall }} {{ vdd }} {{ clock_fall + fast }} 0 {{ second }} 0 {{ second + ramp }} {{ vdd }})

.control
set num_threads=1
option reltol=1e-4
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran charge_rise INTEG i(vdd) FROM={{ first }} TO={{ first + window }}
meas tran quiet_before_rise AVG i(vdd) FROM={{ first - quiet }} TO={{ first }}
meas tran quiet_after_rise AVG i(vdd) FROM={{ first + window - quiet }} TO={{ first + window }}
meas tran charge_fall INTEG i(vdd) FROM={{ second }} TO={{ second + window }}
meas tran quiet_before_fall AVG i(vdd) FROM={{ second - quiet }} TO={{ second }}
meas tran quiet_after_fall AVG i(vdd) FROM={{ second + window - quiet }} TO={{ second + window }}
meas tran q_high FIND v(q) AT={{ clock_fall }}
meas tran q_low FIND v(q) AT={{ stop - quiet }}
echo "SPCORNER DECK END"
.endc
.end
