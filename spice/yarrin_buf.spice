* yarrin_buf: pad-side receivers, enable and reset line drivers, output drivers
.subckt yarrin_buf VDD VSS CLK EN CLKI ENI BENI BEN BENB RSTI RST RSTB DOUTI DOUT VALIDI VALID
* Everything here stays powered in power-down, so PMOS are L = 0.18 um (2.6 nA/um at ff_hot) and the
* receivers' input PMOS L = 0.5 um, since CLK can be stopped high or low.

* clock receiver, 50 fF of CLKI
XMN_CK1 clkn CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_CK1 clkn CLK VDD VDD sg13_lv_pmos w=1.5u l=0.5u
XMN_CK2 CLKI clkn VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_CK2 CLKI clkn VDD VDD sg13_lv_pmos w=2u l=0.18u

* enable receiver
XMN_EN1 enn EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_EN1 enn EN VDD VDD sg13_lv_pmos w=1u l=0.5u
XMN_EN2 ENI enn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_EN2 ENI enn VDD VDD sg13_lv_pmos w=1u l=0.18u

* bias enable, 0.2 pF each
* These lines only move at wake-up and power-down, so the drivers are sized for leakage rather than edges.
XMN_BE1 ben1 BENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_BE1 ben1 BENI VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_BE2 ben2 ben1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_BE2 ben2 ben1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_BEN BEN ben1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_BEN BEN ben1 VDD VDD sg13_lv_pmos w=2u l=0.18u
XMN_BENB BENB ben2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_BENB BENB ben2 VDD VDD sg13_lv_pmos w=2u l=0.18u

* integrator reset, 0.3 pF each
XMN_RS1 rst1 RSTI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_RS1 rst1 RSTI VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_RS2 rst2 rst1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_RS2 rst2 rst1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_RST RST rst1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_RST RST rst1 VDD VDD sg13_lv_pmos w=2u l=0.18u
XMN_RSTB RSTB rst2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_RSTB RSTB rst2 VDD VDD sg13_lv_pmos w=2u l=0.18u

* bitstream output
XMN_DO1 dout1 DOUTI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_DO1 dout1 DOUTI VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_DO2 DOUT dout1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_DO2 DOUT dout1 VDD VDD sg13_lv_pmos w=1.2u l=0.18u

* valid output
XMN_VA1 valid1 VALIDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_VA1 valid1 VALIDI VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_VA2 VALID valid1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_VA2 VALID valid1 VDD VDD sg13_lv_pmos w=1.2u l=0.18u

* enable and reset line wiring
XW_BEN BEN VSS cparasitic c=50f
XW_BENB BENB VSS cparasitic c=50f
XW_RST RST VSS cparasitic c=50f
XW_RSTB RSTB VSS cparasitic c=50f
.ends
