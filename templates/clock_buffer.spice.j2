* {{ name }}: {{ stages | length }} split-gate inverters, each gate coupled by cap_cmim and biased apart
.subckt {{ name }} IN CK VDDB VSS

* PMOS gate bias
XPB VBP VBP VDDB VDDB sg13_lv_pmos w={{ bias.diode_w_um | um }} l=0.13u ng={{ bias.diode_fingers }}
XRB VBP VSS VSS rppd w={{ bias.resistor_w_um | um }} l={{ bias.resistor_l_um | um }} b={{ bias.resistor_bends }}
XCB VBP VDDB cap_cmim w={{ bias.bypass_w_um | um }} l={{ bias.bypass_l_um | um }}
{% for stage in stages %}
{%- set k = loop.index0 %}
{%- set source = 'IN' if loop.first else 'D' ~ (k - 1) %}
{%- set out = 'CK' if loop.last else 'D' ~ k %}
* stage {{ k }}
XCN{{ k }} GN{{ k }} {{ source }} cap_cmim w={{ stage.coupling_n_um | um }} l={{ stage.coupling_n_um | um }}
XCP{{ k }} GP{{ k }} {{ source }} cap_cmim w={{ stage.coupling_p_um | um }} l={{ stage.coupling_p_um | um }}
XRO{{ k }} {{ out }} J{{ k }} VSS rppd w={{ feedback.out_w_um | um }} l={{ feedback.out_l_um | um }} b={{ feedback.out_bends }}
XRG{{ k }} J{{ k }} GN{{ k }} VSS rppd w={{ feedback.gate_w_um | um }} l={{ feedback.gate_l_um | um }} b={{ feedback.gate_bends }}
XRU{{ k }} VDDB J{{ k }} VSS rppd w={{ feedback.pull_up_w_um | um }} l={{ feedback.pull_up_l_um | um }} b={{ feedback.pull_up_bends }}
XCJ{{ k }} J{{ k }} VSS cap_cmim w={{ feedback.cap_w_um | um }} l={{ feedback.cap_l_um | um }}
XRF{{ k }} VBP VB{{ k }} VSS rppd w={{ bias_filter.resistor_w_um | um }} l={{ bias_filter.resistor_l_um | um }} b={{ bias_filter.resistor_bends }}
XCF{{ k }} VB{{ k }} VDDB cap_cmim w={{ bias_filter.cap_w_um | um }} l={{ bias_filter.cap_l_um | um }}
XRP{{ k }} GP{{ k }} VB{{ k }} VSS rppd w={{ gate_resistor.w_um | um }} l={{ gate_resistor.l_um | um }} b={{ gate_resistor.bends }}
XMN{{ k }} {{ out }} GN{{ k }} VSS VSS sg13_lv_nmos w={{ stage.nmos_w_um | um }} l=0.13u ng={{ stage.nmos_fingers }}
XMP{{ k }} {{ out }} GP{{ k }} VDDB VDDB sg13_lv_pmos w={{ stage.pmos_w_um | um }} l=0.13u ng={{ stage.pmos_fingers }}
{% endfor %}
.ends {{ name }}
