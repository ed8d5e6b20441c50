* Weak-inversion sweep of the unit devices at corner {{ corner.name }}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temperature }}

* Sweep every gate and drain from two sources, as VGS and VDS for an nfet and as VSG and VSD for a pfet
vrail rail 0 {{ corner.supply }}
vgate gate 0 0
vdrain drain 0 {{ drain.start }}
egate_p gate_p rail gate 0 -1
edrain_p drain_p rail drain 0 -1
{% for unit in units %}

* {{ unit.device }} {{ unit.width }} / {{ unit.length }} um, its drain current through v{{ unit.label }}
{% if unit.polarity == "n" %}
v{{ unit.label }} drain d{{ unit.label }} 0
x{{ unit.label }} d{{ unit.label }} gate 0 0 {{ unit.model }} w={{ unit.width }} l={{ unit.length }} nf=1
{% else %}
v{{ unit.label }} d{{ unit.label }} drain_p 0
x{{ unit.label }} d{{ unit.label }} gate_p rail rail {{ unit.model }} w={{ unit.width }} l={{ unit.length }} nf=1
{% endif %}
{% endfor %}

.control
save v(gate) v(drain)
{% for unit in units %}
save i(v{{ unit.label }}) @m.x{{ unit.label }}.m{{ unit.model }}[gm]
{% endfor %}
dc vgate {{ gate.start }} {{ gate.stop }} {{ gate.step }} vdrain {{ drain.start }} {{ drain.stop }} {{ drain.step }}

* Name the columns of the output
let gate_v = v(gate)
let drain_v = v(drain)
{% for unit in units %}
let i_{{ unit.label }} = i(v{{ unit.label }})
let gm_{{ unit.label }} = @m.x{{ unit.label }}.m{{ unit.model }}[gm]
{% endfor %}

* Write the grid line, then the columns
echo "{{ grid_line }}" > {{ output }}
set appendwrite
set wr_singlescale
set wr_vecnames
wrdata {{ output }} gate_v drain_v{% for unit in units %} i_{{ unit.label }} gm_{{ unit.label }}{% endfor %}

quit
.endc
.end
