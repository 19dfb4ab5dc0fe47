* {{ cell }} {{ kit }} {{ corner }} {{ mode }} arc {{ arc_label }} seed {{ seed if seed is not none else "none" }}
{{ models }}
{{ subckt }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.temp {{ temp }}

* supplies and side inputs
{% for pin, level in sources %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ level }}
{% endfor %}

* switching input and load
vin {{ input | lower }} 0 pwl(0 0 1n 0)
xdut {{ ports | join(" ") | lower }} {{ cell }}
cload {{ output | lower }} 0 1f

.control
{% for point in points %}
alter @vin[pwl] = [ {{ point.pwl }} ]
alter cload = {{ point.load }}
tran {{ point.step }} {{ point.stop }}
meas tran d_{{ point.tag }} trig v({{ input | lower }}) val={{ half }} {{ point.input_edge }}=1 targ v({{ output | lower }}) val={{ half }} {{ point.output_edge }}=1
meas tran t_{{ point.tag }} trig v({{ output | lower }}) val={{ point.slew_from }} {{ point.output_edge }}=1 targ v({{ output | lower }}) val={{ point.slew_to }} {{ point.output_edge }}=1
meas tran q_{{ point.tag }} integ i(vin) from={{ point.start }} to={{ point.stop }}
meas tran v_{{ point.tag }} find v({{ output | lower }}) at={{ point.last }}
{% for pin in supply_sources %}
meas tran e{{ loop.index }}_{{ point.tag }} integ i(v{{ pin | lower }}) from={{ point.start }} to={{ point.stop }}
meas tran l{{ loop.index }}a_{{ point.tag }} find i(v{{ pin | lower }}) at={{ point.quiet }}
meas tran l{{ loop.index }}b_{{ point.tag }} find i(v{{ pin | lower }}) at={{ point.last }}
{% endfor %}
destroy all
{% endfor %}
echo "seed_echo = {{ seed if seed is not none else 0 }}"
.endc
.end
