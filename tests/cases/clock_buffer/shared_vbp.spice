* clock_buffer whose stages share VBP through a 600 fF bypass, without the bias filters of design/clock_buffer.yaml
.subckt clock_buffer IN CK VDDB VSS

* PMOS gate bias
XPB VBP VBP VDDB VDDB sg13_lv_pmos w=1u l=0.13u ng=2
XRB VBP VSS VSS rppd w=0.5u l=25u b=0
XCB VBP VDDB cap_cmim w=20u l=20u

* stage 0
XCN0 GN0 IN cap_cmim w=5u l=5u
XCP0 GP0 IN cap_cmim w=6u l=6u
XRO0 D0 J0 VSS rppd w=0.5u l=10u b=3
XRG0 J0 GN0 VSS rppd w=0.5u l=10u b=3
XRU0 VDDB J0 VSS rppd w=0.5u l=20u b=3
XCJ0 J0 VSS cap_cmim w=6u l=6u
XRP0 GP0 VBP VSS rppd w=0.5u l=10u b=3
XMN0 D0 GN0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP0 D0 GP0 VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4

* stage 1
XCN1 GN1 D0 cap_cmim w=5u l=5u
XCP1 GP1 D0 cap_cmim w=6u l=6u
XRO1 D1 J1 VSS rppd w=0.5u l=10u b=3
XRG1 J1 GN1 VSS rppd w=0.5u l=10u b=3
XRU1 VDDB J1 VSS rppd w=0.5u l=20u b=3
XCJ1 J1 VSS cap_cmim w=6u l=6u
XRP1 GP1 VBP VSS rppd w=0.5u l=10u b=3
XMN1 D1 GN1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP1 D1 GP1 VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4

* stage 2
XCN2 GN2 D1 cap_cmim w=5u l=5u
XCP2 GP2 D1 cap_cmim w=6u l=6u
XRO2 D2 J2 VSS rppd w=0.5u l=10u b=3
XRG2 J2 GN2 VSS rppd w=0.5u l=10u b=3
XRU2 VDDB J2 VSS rppd w=0.5u l=20u b=3
XCJ2 J2 VSS cap_cmim w=6u l=6u
XRP2 GP2 VBP VSS rppd w=0.5u l=10u b=3
XMN2 D2 GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=4
XMP2 D2 GP2 VDDB VDDB sg13_lv_pmos w=6u l=0.13u ng=6

* stage 3
XCN3 GN3 D2 cap_cmim w=6u l=6u
XCP3 GP3 D2 cap_cmim w=7u l=7u
XRO3 CK J3 VSS rppd w=0.5u l=10u b=3
XRG3 J3 GN3 VSS rppd w=0.5u l=10u b=3
XRU3 VDDB J3 VSS rppd w=0.5u l=20u b=3
XCJ3 J3 VSS cap_cmim w=6u l=6u
XRP3 GP3 VBP VSS rppd w=0.5u l=10u b=3
XMN3 CK GN3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMP3 CK GP3 VDDB VDDB sg13_lv_pmos w=8u l=0.13u ng=8

.ends clock_buffer
