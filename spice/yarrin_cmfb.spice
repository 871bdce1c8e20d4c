* yarrin_cmfb: switched-capacitor common-mode feedback
.subckt yarrin_cmfb VDD VSS OUTP OUTM CMC VCM VBN P1 P1B P2 P2B

* sensing capacitors, 150 fF
* small against the 0.4 pF output load and Cf, so the CMFB loads the OTA little
XCCP CMC OUTP cap_cmim w=10u l=10u
XCCM CMC OUTM cap_cmim w=10u l=10u

* set A, on the outputs in phi1, refreshed in phi2
* 73.5 fF against 150 fF moves CMC by a third of its error each phase, and minimum gates
* keep the charge they inject into CMC small.
XCAP tap bap cap_cmim w=7u l=7u
XCAM tam bam cap_cmim w=7u l=7u
XNAP1 bap P1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
XPAP1 bap P1B OUTP VDD sg13_lv_pmos w=1u l=0.13u
XNAM1 bam P1 OUTM VSS sg13_lv_nmos w=0.5u l=0.13u
XPAM1 bam P1B OUTM VDD sg13_lv_pmos w=1u l=0.13u
XNAPT tap P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u
XNAMT tam P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u
XNAP2 bap P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XPAP2 bap P2B VCM VDD sg13_lv_pmos w=1u l=0.13u
XNAM2 bam P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XPAM2 bam P2B VCM VDD sg13_lv_pmos w=1u l=0.13u
XNAPR tap P2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XNAMR tam P2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u

* set B, on the outputs in phi2, refreshed in phi1
XCBP tbp bbp cap_cmim w=7u l=7u
XCBM tbm bbm cap_cmim w=7u l=7u
XNBP2 bbp P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
XPBP2 bbp P2B OUTP VDD sg13_lv_pmos w=1u l=0.13u
XNBM2 bbm P2 OUTM VSS sg13_lv_nmos w=0.5u l=0.13u
XPBM2 bbm P2B OUTM VDD sg13_lv_pmos w=1u l=0.13u
XNBPT tbp P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u
XNBMT tbm P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u
XNBP1 bbp P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XPBP1 bbp P1B VCM VDD sg13_lv_pmos w=1u l=0.13u
XNBM1 bbm P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XPBM1 bbm P1B VCM VDD sg13_lv_pmos w=1u l=0.13u
XNBPR tbp P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XNBMR tbm P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u

.ends
