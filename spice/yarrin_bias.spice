* yarrin_bias: constant-gm bias with start-up, power-down and VCMI
.subckt yarrin_bias VDD VSS BEN BENB VBP VBPC VBNC VBN VCMI

* constant-gm core, 4.5 uA a branch at tt (3.5 uA at ss_hot, 5.1 uA at ff_hot)
* XM1 is the VBP unit of every mirror: 6/1 um at gm/ID 11, vdsat 0.16 V. K = 4.
* The diode of XM1 closes through XMDIODE, which carries no DC current. In power-down it opens,
* so the pull-up on VBP never reaches an NMOS except through an off PMOS.
XM1 d1 VBP VDD VDD sg13_lv_pmos w=6u l=1u
XMDIODE VBP BENB d1 VDD sg13_lv_pmos w=2u l=0.5u
XM2 vn0c VBP rs rs sg13_lv_pmos w=48u l=2u ng=4
XRS VDD rs VSS rsil w=0.5u l=1500u

* NMOS mirror, cascoded
* The mirror runs in weak inversion, where drain-induced barrier lowering moved XM3's current by
* 60%/V of its drain voltage, which is VBP and follows VDD. Every bias current then followed the
* supply, the output common mode with it, and an OTA held off balance turned that into a
* differential output (51 dB at 0.2 V at ss_hot). The cascodes hold XM3's drain at XM4's, which
* leaves 8%/V at tt and ss_hot and 16%/V at ss_cold, where XM3C keeps 0.17 V across it.
* L = 2 um in XM2 takes a further third off; the whole core is 14% below its uncascoded current.
* XM3 and XM4 at 4/2 um keep vn0 near 0.38 V at ss_cold, and the 8/1 um cascodes add a low VGS
* on top, so that XM2 still keeps 0.25 V across it under the stacked diodes there.
XM3C d1 vn0c m3 VSS sg13_lv_nmos w=8u l=1u
XM3 m3 vn0 VSS VSS sg13_lv_nmos w=4u l=2u
XM4C vn0c vn0c vn0 VSS sg13_lv_nmos w=8u l=1u
XM4 vn0 vn0 VSS VSS sg13_lv_nmos w=4u l=2u

* start-up
* XMSINK pulls the sense node low while the core carries no current, and XMSTART then feeds the
* top of the NMOS diodes, which biases both cascodes. Once XMSENSE mirrors the core current, the
* sense node rises and XMSTART turns off.
XMSUPPLY sst BENB VDD VDD sg13_lv_pmos w=2u l=0.5u
XMSTART vn0c sense sst VDD sg13_lv_pmos w=1u l=0.5u
XMSENSE sense VBP VDD VDD sg13_lv_pmos w=6u l=1u
XMSINK sense BEN VSS VSS sg13_lv_nmos w=0.15u l=20u

* NMOS cascode gate, self-cascode replica
* XMNCA is one OTA cascode finger. XMNCB sets the fold node. At 0.55 um the fold sat at 0.31 to
* 0.32 V at ss_hot_bcs and ff_lv_hot, where the gain peaks, but with the outputs 135 mV apart the
* low side's NMOS cascode left saturation there; at 0.7 um it keeps 27 mV at ss_hot_bcs and the
* sinks 19 mV at ff_lv_hot in that state, and the gain is 57.1 dB at ss_hot.
XMPNC VBNC VBP VDD VDD sg13_lv_pmos w=6u l=1u
XMNCA VBNC VBNC nx VSS sg13_lv_nmos w=5u l=1.5u
XMNCB nx VBNC VSS VSS sg13_lv_nmos w=0.7u l=2u

* sink gate, replica of one OTA sink unit (5.2/6 um) under one cascode unit
* 5.4 um instead of 5.2 um puts CMC within 3 mV of VBN at every corner. The OTA sinks use fingers
* of nearly this width, since with 4 um fingers against a 2 um replica CMC sat 29 mV below VBN.
XMPN VBN VBP VDD VDD sg13_lv_pmos w=6u l=1u
XMNRC VBN VBNC nr VSS sg13_lv_nmos w=5u l=1.5u
XMNR nr VBN VSS VSS sg13_lv_nmos w=5.4u l=6u

* PMOS cascode gate, self-cascode replica
* XMSWP cuts this branch in power-down, and VBPC then drifts low, which is harmless behind the off sources.
* XMPCB at L = 1.2 um and 1.25 um wide raises the sources' drains so that the PMOS cascodes keep
* 45 mV at the hot 1.08 V crossings with the outputs 135 mV apart; the top sources keep at least
* 44 mV (ss_hot).
XMSWP ptop BENB VDD VDD sg13_lv_pmos w=8u l=0.5u
XMPCB px VBPC ptop VDD sg13_lv_pmos w=1.25u l=1.2u
XMPCA VBPC VBPC px VDD sg13_lv_pmos w=6u l=0.5u
XMNPC VBPC VBN VSS VSS sg13_lv_nmos w=5.2u l=6u

* VCMI, 10 uA into 30 kohm of rsil
* The rsil drop tracks 1/(mobility x R), so VCMI is lowest (0.22 V) at ss_cold, where the input
* pair's VSG is highest. The 3 pF cap_cmim holds it against the top-plate switches.
XMPCMI VCMI VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=2
XRCMI VCMI VSS VSS rsil w=0.5u l=2143u
XCCMI VCMI VSS cap_cmim w=45u l=45u

* power-down
XMOFFP VBP BEN VDD VDD sg13_lv_pmos w=1u l=0.5u
XMOFF0 vn0 BENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFF0C vn0c BENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFFN VBN BENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFFC VBNC BENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bias line wiring
XWVBP VBP VSS cparasitic c=20f
XWVBN VBN VSS cparasitic c=20f
XWVCMI VCMI VSS cparasitic c=20f
.ends
