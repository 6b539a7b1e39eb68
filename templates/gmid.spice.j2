gm/ID {{ analysis }} of {{ model }}, L = {{ length_um }} um, W = {{ width_um }} um, corner {{ corner }}
.include header.spice

{% if polarity == "n" %}
Xm d g 0 0 {{ model }} w={{ width_um }}u l={{ length_um }}u ng={{ fingers }}
vgs g 0 dc {{ vgs }}
vds d 0 dc {{ vds }}
{% else %}
* source and bulk sit at the top, so that both sources give magnitudes (VSG, VSD)
vtop top 0 dc {{ top }}
Xm d g top top {{ model }} w={{ width_um }}u l={{ length_um }}u ng={{ fingers }}
vgs top g dc {{ vgs }}
vds top d dc {{ vds }}
{% endif %}

.control
set wr_singlescale
set wr_vecnames
save {{ nodes | join(" ") }} i(vds){% for name in outputs %} @{{ instance }}[{{ name }}]{% endfor %}

{% if analysis == "dc" %}
dc vgs 0 {{ top }} {{ vgs_step }} vds 0 {{ top }} {{ vds_step }}
{% else %}
op
{% endif %}
{% if polarity == "n" %}
let gate = v(g)
let drain = v(d)
{% else %}
let gate = v(top) - v(g)
let drain = v(top) - v(d)
{% endif %}
let id = -i(vds)
wrdata {{ data }} gate drain id{% for name in outputs %} @{{ instance }}[{{ name }}]{% endfor %}

.endc
.end
