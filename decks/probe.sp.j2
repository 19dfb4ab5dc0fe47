* pilot-skew variation audit {{ kit }} {{ section }} seed {{ seed }}
{{ models }}
{% for subckt in subckts %}
{{ subckt }}
{% endfor %}
.option seed={{ seed }}
.temp {{ temp }}

* supplies and tied inputs
{% for pin, level in supplies %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vlow low 0 0

* cells
{% for instance, nodes, cell in placements %}
x{{ instance }} {{ nodes | join(" ") }} {{ cell }}
{% endfor %}

.control
* Send show output to a file, because showmod prints "<<NAN, error = 7>>"
* for some BSIM4 parameters and the runner fails a log holding "error".
{% for short, name, path in targets %}
echo "probe {{ short }} {{ name }} instance" >> {{ probe_file }}
show {{ path }} >> {{ probe_file }}
echo "probe {{ short }} {{ name }} model" >> {{ probe_file }}
showmod {{ path }} >> {{ probe_file }}
{% endfor %}
* Run one operating point after printing, because batch mode reports an
* error when a deck runs no analysis.
op
echo "seed_echo = {{ seed }}"
.endc
.end
