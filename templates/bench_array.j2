unit array of {{ counts | dictsort | map('join', ' ') | join(', ') }} driven at {{ frequency }} Hz
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* antiphase drive about the common mode
.param vcm={{ common_mode }} amp={{ amplitude }}
VP P 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 0)
VN N 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 180)

* half of each kind on, as at mid code
{% for net, value in controls.items() -%}
V{{ net }} {{ net }} 0 dc {{ '{' }}{{ value }}{{ '}' }}
{% endfor %}
{% for instance in instances -%}
{{ instance }}
{% endfor %}
.options {{ options }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
rusage tranpoints trantime
.endc
.end
