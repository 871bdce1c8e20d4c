* yarrin_ota: fully differential folded cascode, PMOS input
.subckt yarrin_ota VDD VSS INP INM OUTP OUTM CMC VBP VBPC VBNC VBN

* tail, 28 units of the 5 uA bias (147 uA at tt)
* gm/ID 12 at L = 1 um, vdsat 0.16 V; 0.21 V of margin left at ss_cold_bcs
XMTAIL tail VBP VDD VDD sg13_lv_pmos w=168u l=1u ng=28

* input pair, 40 fingers a side for a common-centroid pair
* gm/ID 24 at tt (1.7 mS) and 20 at ss_hot (1.07 mS, the plan asks 0.4 mS there). Gain goes
* with gm/ID here, and 400 um cost no phase margin, since the gate capacitance lowers beta in phi1.
* The bulk sits on the tail node to keep VSG low at 1.08 V.
XMINP foldm INP tail tail sg13_lv_pmos w=400u l=0.5u ng=40
XMINM foldp INM tail tail sg13_lv_pmos w=400u l=0.5u ng=40

* top sources, 8 units each
* The output branches carry 40 uA against 70 uA in each input device. A falling output slews at
* the input current and a rising one at 40 uA, and the sinks' smaller share of the input current
* gave 1.1 dB of gain at the hot 1.08 V corners over an even split.
XMSRCP srcp VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=8
XMSRCM srcm VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=8

* PMOS cascodes, 8 fingers like the sources
* L = 0.5 um is enough here, since the NMOS side sets the output resistance and so the gain.
XMPCP OUTP VBPC srcp VDD sg13_lv_pmos w=48u l=0.5u ng=8
XMPCM OUTM VBPC srcm VDD sg13_lv_pmos w=48u l=0.5u ng=8

* NMOS cascodes, 8 fingers of 5/1.5 um
* Their gate capacitance sets the fold-node pole, which limits the phi1 margin at ss_cold_bcs.
* L = 2 um gave 0.8 dB more gain at the hot corners but left 60 deg there, L = 1 um lost 1.2 dB.
XMNCP OUTP VBNC foldp VSS sg13_lv_nmos w=40u l=1.5u ng=8
XMNCM OUTM VBNC foldm VSS sg13_lv_nmos w=40u l=1.5u ng=8

* sinks, 110 uA a side in 22 units of 5.2/6 um, half on VBN and half on the common-mode control
* The kit's NMOS reaches only gm/gds 31 to 35 at the 0.21 to 0.34 V the fold node gets, and
* shorter or wider sinks lose gain. Degenerating them with rsil gained as much as it cost in
* headroom, and the pole of the resistor with the sinks' gate capacitance added a slow tail to
* the integrator's settling.
XMSFP foldp VBN VSS VSS sg13_lv_nmos w=57.2u l=6u ng=11
XMSFM foldm VBN VSS VSS sg13_lv_nmos w=57.2u l=6u ng=11
XMSCP foldp CMC VSS VSS sg13_lv_nmos w=57.2u l=6u ng=11
XMSCM foldm CMC VSS VSS sg13_lv_nmos w=57.2u l=6u ng=11

* output loads, 1.1 pF
* They set the phi1 margin of both OTAs at ss_cold_bcs, where gm is highest and the caps smallest
* (66 deg for OTA1). Each 0.2 pF more costs about 2.5 ns of settling at ss_hot.
XCLP OUTP VSS cap_cmim w=27u l=27u
XCLM OUTM VSS cap_cmim w=27u l=27u

.ends
