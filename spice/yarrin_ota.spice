* yarrin_ota: fully differential folded cascode, PMOS input
.subckt yarrin_ota VDD VSS INP INM OUTP OUTM CMC VBP VBPC VBNC VBN

* tail, 16 units of the 5 uA bias (80 uA at tt)
* gm/ID 10 at L = 1 um, vdsat 0.18 V; 0.26 V of margin left at ss_cold with VCMI at 0.22 V
XMTAIL tail VBP VDD VDD sg13_lv_pmos w=96u l=1u ng=16

* input pair
* gm/ID 17 at 40 uA, 0.8 mS at tt and 0.52 mS at ss_hot (the plan asks 0.4 mS there)
* L = 0.5 um for gm/gds near 120; the bulk sits on the tail node to keep VSG low at 1.08 V
XMINP foldm INP tail tail sg13_lv_pmos w=96u l=0.5u ng=12
XMINM foldp INM tail tail sg13_lv_pmos w=96u l=0.5u ng=12

* top sources, 8 units each
* The output branches carry half the tail current, so a rising output slews at 40 uA like a
* falling one. With 15 uA here the first integrator slewed for about 55 ns at tt.
XMSRCP srcp VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=8
XMSRCM srcm VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=8

* PMOS cascodes, 8 units like the sources
* L = 0.5 um is enough here, since the NMOS side sets the output resistance and so the gain.
XMPCP OUTP VBPC srcp VDD sg13_lv_pmos w=48u l=0.5u ng=8
XMPCM OUTM VBPC srcm VDD sg13_lv_pmos w=48u l=0.5u ng=8

* NMOS cascodes, 8 units of 4/2 um
* The kit's NMOS has gm/gds near 22 at L = 1 um and 0.3 V, and this sets the gain, so L = 2 um.
* L = 3 um gained another 1 dB but left 53 deg in phi1 at ss_cold from the fold-node capacitance.
XMNCP OUTP VBNC foldp VSS sg13_lv_nmos w=32u l=2u ng=8
XMNCM OUTM VBNC foldm VSS sg13_lv_nmos w=32u l=2u ng=8

* sinks, 80 uA a side in 16 units of 5.2/6 um, half on VBN and half on the common-mode control
* The fold node sits at only 0.20 to 0.32 V, where the kit's NMOS has an Early voltage of 2 to 3 V
* at L = 2 um. L = 6 um gives 0.7 dB over L = 4 um at ss_hot, the lowest corner.
XMSFP foldp VBN VSS VSS sg13_lv_nmos w=41.6u l=6u ng=8
XMSFM foldm VBN VSS VSS sg13_lv_nmos w=41.6u l=6u ng=8
XMSCP foldp CMC VSS VSS sg13_lv_nmos w=41.6u l=6u ng=8
XMSCM foldm CMC VSS VSS sg13_lv_nmos w=41.6u l=6u ng=8

* output loads, 0.4 pF
* They hold the second OTA's phi1 loop (beta 0.9, little load) to a 63 deg margin at ss_cold.
XCLP OUTP VSS cap_cmim w=16.3u l=16.3u
XCLM OUTM VSS cap_cmim w=16.3u l=16.3u
.ends
