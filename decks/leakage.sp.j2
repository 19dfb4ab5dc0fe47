* {{ cell }} {{ kit }} {{ corner }} {{ mode }} leakage seed {{ seed if seed is not none else "none" }}
{{ models }}
{{ subckt }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.temp {{ temp }}

* supplies and inputs
{% for pin, level in sources %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ level }}
{% endfor %}
{% for pin in inputs %}
v{{ pin | lower }} {{ pin | lower }} 0 0
{% endfor %}
xdut {{ ports | join(" ") | lower }} {{ cell }}

.control
* The default gmin of 1e-12 S carries more current than a cell leaks, so the
* operating points run with gmin and abstol far below the leakage.
option gmin={{ gmin }} abstol={{ abstol }}
{% for state in states %}
{% for pin, level in state.levels %}
alter v{{ pin | lower }} dc = {{ level }}
{% endfor %}
op
let p_{{ state.tag }} = -({% for pin in all_sources %}v({{ pin | lower }})*i(v{{ pin | lower }}){{ " + " if not loop.last }}{% endfor %})
print p_{{ state.tag }}
{% endfor %}
echo "seed_echo = {{ seed if seed is not none else 0 }}"
.endc
.end
