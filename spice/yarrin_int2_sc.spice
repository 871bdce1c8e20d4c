* Second integrator: switches and capacitors
.subckt yarrin_int2_sc VDD VSS INP INN V1P V1M REFP REFN VCMI VGP VGM OUTP OUTM P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB

* v1 sampling gates, bottom plates of C4
* v1 swings 0.43 to 0.65 V a side, C4 is 1.7 pF
XS4P_N B4P P1D V1P VSS sg13_lv_nmos w=6u l=0.13u
XS4P_P B4P P1DB V1P VDD sg13_lv_pmos w=6u l=0.13u
XS4M_N B4M P1D V1M VSS sg13_lv_nmos w=6u l=0.13u
XS4M_P B4M P1DB V1M VDD sg13_lv_pmos w=6u l=0.13u

* C4 bottom plates shorted in phi2
* each plate moves by half of v1, so the pair transfers C4 times v1 differentially
XS4X_N B4P P2 B4M VSS sg13_lv_nmos w=4u l=0.13u
XS4X_P B4P P2B B4M VDD sg13_lv_pmos w=4u l=0.13u

* Input sampling gates of C5, inverted
* C5 is 0.22 pF behind the 1 kohm source
XS5P_N B5P P1D INN VSS sg13_lv_nmos w=4u l=0.13u
XS5P_P B5P P1DB INN VDD sg13_lv_pmos w=4u l=0.13u
XS5M_N B5M P1D INP VSS sg13_lv_nmos w=4u l=0.13u
XS5M_P B5M P1DB INP VDD sg13_lv_pmos w=4u l=0.13u

* Reference switches of C5
* C5 is 0.22 pF. Scaled from 150 ohm for a 10/0.13 um gate at 0.24 V and ss_cold, 2 um gives
* about 0.2 ns, far inside phi2.
XRPP_P B5P DPB REFP VDD sg13_lv_pmos w=2u l=0.13u
XRPN_N B5P DN REFN VSS sg13_lv_nmos w=2u l=0.13u
XRMN_N B5M DP REFN VSS sg13_lv_nmos w=2u l=0.13u
XRMP_P B5M DNB REFP VDD sg13_lv_pmos w=2u l=0.13u

* Top plates to VCMI in phi1
* NMOS with 0.78 V of drive at VCMI, sized for C4 (1.7 pF) and C5 (0.22 pF)
XT4CP T4P P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XT4CM T4M P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XT5CP T5P P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XT5CM T5M P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u

* Top plates to the virtual grounds in phi2
XT4GP T4P P2 VGM VSS sg13_lv_nmos w=4u l=0.13u
XT4GM T4M P2 VGP VSS sg13_lv_nmos w=4u l=0.13u
XT5GP T5P P2 VGM VSS sg13_lv_nmos w=1u l=0.13u
XT5GM T5M P2 VGP VSS sg13_lv_nmos w=1u l=0.13u

* Reset
* Reset only has to clear Cf2 within the 26 cycles of reset hold, so these stay small.
XRSG VGP RST VGM VSS sg13_lv_nmos w=1u l=0.13u
XRSO_N OUTP RST OUTM VSS sg13_lv_nmos w=2u l=0.13u
XRSO_P OUTP RSTB OUTM VDD sg13_lv_pmos w=2u l=0.13u

* C4, v1 into the second integrator
XC4P1 T4P B4P cap_cmim w=7u l=7u
XC4P2 T4P B4P cap_cmim w=7u l=7u
XC4P3 T4P B4P cap_cmim w=7u l=7u
XC4P4 T4P B4P cap_cmim w=7u l=7u
XC4P5 T4P B4P cap_cmim w=7u l=7u
XC4P6 T4P B4P cap_cmim w=7u l=7u
XC4P7 T4P B4P cap_cmim w=7u l=7u
XC4P8 T4P B4P cap_cmim w=7u l=7u
XC4P9 T4P B4P cap_cmim w=7u l=7u
XC4P10 T4P B4P cap_cmim w=7u l=7u
XC4P11 T4P B4P cap_cmim w=7u l=7u
XC4P12 T4P B4P cap_cmim w=7u l=7u
XC4P13 T4P B4P cap_cmim w=7u l=7u
XC4P14 T4P B4P cap_cmim w=7u l=7u
XC4P15 T4P B4P cap_cmim w=7u l=7u
XC4P16 T4P B4P cap_cmim w=7u l=7u
XC4P17 T4P B4P cap_cmim w=7u l=7u
XC4P18 T4P B4P cap_cmim w=7u l=7u
XC4P19 T4P B4P cap_cmim w=7u l=7u
XC4P20 T4P B4P cap_cmim w=7u l=7u
XC4P21 T4P B4P cap_cmim w=7u l=7u
XC4P22 T4P B4P cap_cmim w=7u l=7u
XC4P23 T4P B4P cap_cmim w=7u l=7u
XC4M1 T4M B4M cap_cmim w=7u l=7u
XC4M2 T4M B4M cap_cmim w=7u l=7u
XC4M3 T4M B4M cap_cmim w=7u l=7u
XC4M4 T4M B4M cap_cmim w=7u l=7u
XC4M5 T4M B4M cap_cmim w=7u l=7u
XC4M6 T4M B4M cap_cmim w=7u l=7u
XC4M7 T4M B4M cap_cmim w=7u l=7u
XC4M8 T4M B4M cap_cmim w=7u l=7u
XC4M9 T4M B4M cap_cmim w=7u l=7u
XC4M10 T4M B4M cap_cmim w=7u l=7u
XC4M11 T4M B4M cap_cmim w=7u l=7u
XC4M12 T4M B4M cap_cmim w=7u l=7u
XC4M13 T4M B4M cap_cmim w=7u l=7u
XC4M14 T4M B4M cap_cmim w=7u l=7u
XC4M15 T4M B4M cap_cmim w=7u l=7u
XC4M16 T4M B4M cap_cmim w=7u l=7u
XC4M17 T4M B4M cap_cmim w=7u l=7u
XC4M18 T4M B4M cap_cmim w=7u l=7u
XC4M19 T4M B4M cap_cmim w=7u l=7u
XC4M20 T4M B4M cap_cmim w=7u l=7u
XC4M21 T4M B4M cap_cmim w=7u l=7u
XC4M22 T4M B4M cap_cmim w=7u l=7u
XC4M23 T4M B4M cap_cmim w=7u l=7u

* C5, inverted input and the DAC
XC5P1 T5P B5P cap_cmim w=7u l=7u
XC5P2 T5P B5P cap_cmim w=7u l=7u
XC5P3 T5P B5P cap_cmim w=7u l=7u
XC5M1 T5M B5M cap_cmim w=7u l=7u
XC5M2 T5M B5M cap_cmim w=7u l=7u
XC5M3 T5M B5M cap_cmim w=7u l=7u

* Cf2
XCF2P1 VGM OUTP cap_cmim w=7u l=7u
XCF2P2 VGM OUTP cap_cmim w=7u l=7u
XCF2P3 VGM OUTP cap_cmim w=7u l=7u
XCF2P4 VGM OUTP cap_cmim w=7u l=7u
XCF2P5 VGM OUTP cap_cmim w=7u l=7u
XCF2P6 VGM OUTP cap_cmim w=7u l=7u
XCF2P7 VGM OUTP cap_cmim w=7u l=7u
XCF2P8 VGM OUTP cap_cmim w=7u l=7u
XCF2P9 VGM OUTP cap_cmim w=7u l=7u
XCF2P10 VGM OUTP cap_cmim w=7u l=7u
XCF2P11 VGM OUTP cap_cmim w=7u l=7u
XCF2P12 VGM OUTP cap_cmim w=7u l=7u
XCF2P13 VGM OUTP cap_cmim w=7u l=7u
XCF2P14 VGM OUTP cap_cmim w=7u l=7u
XCF2P15 VGM OUTP cap_cmim w=7u l=7u
XCF2P16 VGM OUTP cap_cmim w=7u l=7u
XCF2P17 VGM OUTP cap_cmim w=7u l=7u
XCF2P18 VGM OUTP cap_cmim w=7u l=7u
XCF2P19 VGM OUTP cap_cmim w=7u l=7u
XCF2P20 VGM OUTP cap_cmim w=7u l=7u
XCF2P21 VGM OUTP cap_cmim w=7u l=7u
XCF2P22 VGM OUTP cap_cmim w=7u l=7u
XCF2P23 VGM OUTP cap_cmim w=7u l=7u
XCF2P24 VGM OUTP cap_cmim w=7u l=7u
XCF2P25 VGM OUTP cap_cmim w=7u l=7u
XCF2P26 VGM OUTP cap_cmim w=7u l=7u
XCF2P27 VGM OUTP cap_cmim w=7u l=7u
XCF2P28 VGM OUTP cap_cmim w=7u l=7u
XCF2P29 VGM OUTP cap_cmim w=7u l=7u
XCF2M1 VGP OUTM cap_cmim w=7u l=7u
XCF2M2 VGP OUTM cap_cmim w=7u l=7u
XCF2M3 VGP OUTM cap_cmim w=7u l=7u
XCF2M4 VGP OUTM cap_cmim w=7u l=7u
XCF2M5 VGP OUTM cap_cmim w=7u l=7u
XCF2M6 VGP OUTM cap_cmim w=7u l=7u
XCF2M7 VGP OUTM cap_cmim w=7u l=7u
XCF2M8 VGP OUTM cap_cmim w=7u l=7u
XCF2M9 VGP OUTM cap_cmim w=7u l=7u
XCF2M10 VGP OUTM cap_cmim w=7u l=7u
XCF2M11 VGP OUTM cap_cmim w=7u l=7u
XCF2M12 VGP OUTM cap_cmim w=7u l=7u
XCF2M13 VGP OUTM cap_cmim w=7u l=7u
XCF2M14 VGP OUTM cap_cmim w=7u l=7u
XCF2M15 VGP OUTM cap_cmim w=7u l=7u
XCF2M16 VGP OUTM cap_cmim w=7u l=7u
XCF2M17 VGP OUTM cap_cmim w=7u l=7u
XCF2M18 VGP OUTM cap_cmim w=7u l=7u
XCF2M19 VGP OUTM cap_cmim w=7u l=7u
XCF2M20 VGP OUTM cap_cmim w=7u l=7u
XCF2M21 VGP OUTM cap_cmim w=7u l=7u
XCF2M22 VGP OUTM cap_cmim w=7u l=7u
XCF2M23 VGP OUTM cap_cmim w=7u l=7u
XCF2M24 VGP OUTM cap_cmim w=7u l=7u
XCF2M25 VGP OUTM cap_cmim w=7u l=7u
XCF2M26 VGP OUTM cap_cmim w=7u l=7u
XCF2M27 VGP OUTM cap_cmim w=7u l=7u
XCF2M28 VGP OUTM cap_cmim w=7u l=7u
XCF2M29 VGP OUTM cap_cmim w=7u l=7u

* Wire loads (estimates)
XWB4P B4P VSS cparasitic c=20f
XWB4M B4M VSS cparasitic c=20f
XWB5P B5P VSS cparasitic c=15f
XWB5M B5M VSS cparasitic c=15f
XWGP VGP VSS cparasitic c=15f
XWGM VGM VSS cparasitic c=15f
XWOP OUTP VSS cparasitic c=25f
XWOM OUTM VSS cparasitic c=25f
.ends yarrin_int2_sc
