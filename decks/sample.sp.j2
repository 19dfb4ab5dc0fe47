* {{ cell }} {{ kit }} {{ corner }} {{ mode }} run {{ run_seed }} sample {{ sample }} seed {{ seed if seed is not none else "none" }}
{{ models }}
{{ subckt }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.temp {{ temp }}

* supplies
{% for pin, level in supplies %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ level }}
{% endfor %}

* inputs and load
{% for pin in inputs %}
v{{ pin | lower }} {{ pin | lower }} 0 dc 0 pwl(0 0 1n 0)
{% endfor %}
xdut {{ ports | join(" ") | lower }} {{ cell }}
cload {{ output | lower }} 0 1f

.control
* Every analysis below sees the one draw made when the deck was read, because
* alter changes only sources and the load.
option gmin={{ gmin }} abstol={{ abstol }}
{% for state in states %}
{% for pin, level in state.levels %}
alter v{{ pin | lower }} dc = {{ level }}
{% endfor %}
op
let p_{{ state.tag }} = -({% for pin in all_sources %}v({{ pin | lower }})*i(v{{ pin | lower }}){{ " + " if not loop.last }}{% endfor %})
print p_{{ state.tag }}
destroy all
{% endfor %}

* restore the transient tolerances
option gmin=1e-12 abstol=1e-12
{% for run in transients %}
{% for pin, pwl in run.inputs %}
alter @v{{ pin | lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cload = {{ run.load }}
tran {{ run.step }} {{ run.stop }}
meas tran d_{{ run.tag }} trig v({{ run.input | lower }}) val={{ half }} {{ run.input_edge }}=1 targ v({{ output | lower }}) val={{ half }} {{ run.output_edge }}=1
meas tran t_{{ run.tag }} trig v({{ output | lower }}) val={{ run.slew_from }} {{ run.output_edge }}=1 targ v({{ output | lower }}) val={{ run.slew_to }} {{ run.output_edge }}=1
destroy all
{% endfor %}
echo "seed_echo = {{ seed if seed is not none else 0 }}"
.endc
.end
