* nodeshift delay shifts {{ cell }} {{ corner }}
.lib "{{ model_library }}" {{ section }}
.temp {{ temperature }}
.option num_threads=1 klu reltol={{ reltol }} gmin={{ gmin }} abstol={{ abstol }} chgtol={{ chgtol }} itl1={{ op_iterations }}
{% for copy in copies %}{% set k = loop.index0 %}
* COPY {{ k }}: {{ copy.label }}
{{ copy.subckt }}
Vvpwr_{{ k }} vpwr_{{ k }} 0 {{ vdd }}
Vvpb_{{ k }} vpb_{{ k }} 0 {{ vdd }}
Vvgnd_{{ k }} vgnd_{{ k }} 0 0
Vvnb_{{ k }} vnb_{{ k }} 0 0
{% for pin, points in copy.drives.items() -%}
V{{ pin }}_{{ k }} {{ pin }}_{{ k }} 0 pwl({{ points }})
{% endfor -%}
X{{ k }} {% for port in ports %}{{ port | lower }}_{{ k }} {% endfor %}{{ copy.name }}
{% for pin in outputs -%}
Cl{{ pin }}_{{ k }} {{ pin }}_{{ k }} 0 {{ load }}
Rl{{ pin }}_{{ k }} {{ pin }}_{{ k }} 0 {{ load_leak }}
{% endfor -%}
{% for node in copy.fragment -%}
.ic v(x{{ k }}.{{ node }})={{ copy.start_volts }}
{% endfor -%}
{% for node, volts in copy.nodesets -%}
.nodeset v(x{{ k }}.{{ node }})={{ volts }}
{% endfor -%}
{% endfor %}
.save time {% for copy in copies %}{% set k = loop.index0 %}{% for pin in copy.drives %}v({{ pin }}_{{ k }}) {% endfor %}{% for pin in outputs %}v({{ pin }}_{{ k }}) {% endfor %}{% endfor %}{% for node in saved %}v(x0.{{ node }}) {% endfor %}

.end
