tap_regulator {{ analysis }} at {{ load_tag }}
.include {{ header }}
.include {{ netlist }}

* supply, enable and the core's tail diode fed by IBIAS
VDD VDD 0 dc {vdd}{% if analysis == "noise" %} ac 1{% endif %}

{% if analysis == "enable" -%}
VEN EN 0 dc 0 pulse(0 {vdd} {{ enable_at }} 100p 100p 1 2)
{% else -%}
VEN EN 0 dc {vdd}
{% endif -%}
IBIAS 0 NBIAS dc {{ ibias }}
XBIAS NBIAS NBIAS 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* tail load: a DC sink that stops as the joint discharges
VSET SET 0 dc {{ load }}
VLOAD TAP LOAD dc 0
BLOAD LOAD 0 I = v(SET) * tanh(max(v(LOAD), 0) / {{ knee }})
{% if analysis == "ripple" -%}
IRIPPLE TAP 0 dc 0 sin(0 {{ ripple_peak }} {{ ripple_frequency }} 0 0 0)
{% endif %}
{%- if analysis == "loop" %}
* Middlebrook's probe between the pass side (TAP) and the sense side (SENSE)
VPROBE SENSE TAP dc 0 ac 1
IPROBE 0 SENSE dc 0 ac 0
{% endif %}
XDUT {{ connections | join(' ') }} tap_regulator

.options {{ options }}

.control
set wr_singlescale
set wr_vecnames
{% if analysis == "dc" -%}
dc VSET 0 {{ sweep_stop }} {{ sweep_step }}
let idd = -i(VDD)
let iload = i(VLOAD)
wrdata {{ data }} v(SET) v(TAP) v(xdut.replica) v(xdut.gate) idd iload v(VDD)
{% elif analysis == "loop" -%}
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let ratio = -v(TAP) / v(SENSE)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let probe_re = real(i(VPROBE))
let probe_im = imag(i(VPROBE))
wrdata {{ data }} ac1.ratio_re ac1.ratio_im probe_re probe_im
{% elif analysis == "noise" -%}
noise v(TAP) VDD dec 1 {{ noise_hz }} {{ noise_hz }} 1
echo "total_density = $&onoise_spectrum"
echo "bias_density = $&onoise_n.xbias.nsg13_lv_nmos"
{% elif analysis == "ripple" -%}
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata {{ data }} v(TAP)
{% elif analysis == "enable" -%}
tran {{ step }} {{ stop }} 0 {{ step }}
let idd = -i(VDD)
wrdata {{ data }} v(TAP) v(EN) idd
{% endif -%}
.endc
.end
