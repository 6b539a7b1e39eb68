one inductor2 at {{ frequency }} Hz, series branch and port capacitance
.include {{ model }}

* LB and SUB held at ground, so C2 carries no current and i(VB) is the series branch
XL LA LB 0 inductor2 {{ instance }}
VA LA 0 dc 0 ac 1
VB LB 0 dc 0 ac 0

.control
{% for name, temperature in temperatures.items() -%}
option temp={{ temperature }}
ac lin 1 {{ frequency }} {{ frequency }}
let series = 1/i(vb)
let {{ name }}_l_nh = imag(series)/(2*pi*{{ frequency }})*1e9
let {{ name }}_q = imag(series)/real(series)
let {{ name }}_c_port_ff = imag(-i(va) - i(vb))/(2*pi*{{ frequency }})*1e15
print {{ name }}_l_nh {{ name }}_q {{ name }}_c_port_ff
{% endfor -%}
.endc
.end
