* clock_buffer with one replica bias VBN shared by every NMOS gate, which oscillates by itself (doc/clock_buffer.rst, options tried)
.subckt clock_buffer IN CK VDDB VSS
XPB VBP VBP VDDB VDDB sg13_lv_pmos w=1u l=0.13u ng=2
XRB VBP VSS VSS rppd w=0.5u l=20u b=0
XPR VR VBP VDDB VDDB sg13_lv_pmos w=2u l=0.13u ng=2
XNR VR VBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XRF VR VBN VSS rppd w=0.5u l=20u b=3
XRU VDDB VBN VSS rppd w=0.5u l=40u b=3
XCBP VDDB VBP cap_cmim w=10u l=10u
XCBN VBN VSS cap_cmim w=10u l=10u
XCN0 IN GN0 cap_cmim w=5u l=5u
XCP0 IN GP0 cap_cmim w=6u l=6u
XRN0 GN0 VBN VSS rppd w=0.5u l=10u b=3
XRP0 GP0 VBP VSS rppd w=0.5u l=10u b=3
XMN0 D0 GN0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP0 D0 GP0 VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4
XCN1 D0 GN1 cap_cmim w=5u l=5u
XCP1 D0 GP1 cap_cmim w=6u l=6u
XRN1 GN1 VBN VSS rppd w=0.5u l=10u b=3
XRP1 GP1 VBP VSS rppd w=0.5u l=10u b=3
XMN1 D1 GN1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP1 D1 GP1 VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4
XCN2 D1 GN2 cap_cmim w=5u l=5u
XCP2 D1 GP2 cap_cmim w=6u l=6u
XRN2 GN2 VBN VSS rppd w=0.5u l=10u b=3
XRP2 GP2 VBP VSS rppd w=0.5u l=10u b=3
XMN2 D2 GN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP2 D2 GP2 VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4
XCN3 D2 GN3 cap_cmim w=5u l=5u
XCP3 D2 GP3 cap_cmim w=6u l=6u
XRN3 GN3 VBN VSS rppd w=0.5u l=10u b=3
XRP3 GP3 VBP VSS rppd w=0.5u l=10u b=3
XMN3 CK GN3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=4
XMP3 CK GP3 VDDB VDDB sg13_lv_pmos w=6u l=0.13u ng=6
.ends clock_buffer
