* First integrator: switches and capacitor array
.subckt yarrin_int1_sc VDD VSS INP INN REFP REFN VCMI VGP VGM OUTP OUTM P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB

* Input sampling gates, bottom plates
* sized by time constant: (1k source + 1.5k at 0.54 V, ss_cold + top-plate gate) x 1.65 pF, under 5 ns
XSINP_N BOTP P1D INP VSS sg13_lv_nmos w=48u l=0.13u ng=8
XSINP_P BOTP P1DB INP VDD sg13_lv_pmos w=48u l=0.13u ng=8
XSINN_N BOTM P1D INN VSS sg13_lv_nmos w=48u l=0.13u ng=8
XSINN_P BOTM P1DB INN VDD sg13_lv_pmos w=48u l=0.13u ng=8

* Reference switches, bottom plates
* REFP passes on PMOS and REFN on NMOS, each with 0.84 V of drive at 1.08 V
XRPP_P BOTP DPB REFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
XRPN_N BOTP DN REFN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRMN_N BOTM DP REFN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRMP_P BOTM DNB REFP VDD sg13_lv_pmos w=8u l=0.13u ng=2

* Top plates to VCMI in phi1
* opens first, at a fixed 0.3 V, so its charge injection is signal independent; it is in series
* with the input gate while Cs1 samples, so 18/0.13 in three fingers keeps it near 0.3 kohm at ss_cold
XTCP TOPP P1 VCMI VSS sg13_lv_nmos w=18u l=0.13u ng=3
XTCM TOPM P1 VCMI VSS sg13_lv_nmos w=18u l=0.13u ng=3

* Top plates to the virtual grounds in phi2
* 8/0.13 with 0.78 V drive: about 0.2 ns with Cs1, little junction on the summing node
XTGP TOPP P2 VGM VSS sg13_lv_nmos w=8u l=0.13u ng=2
XTGM TOPM P2 VGP VSS sg13_lv_nmos w=8u l=0.13u ng=2

* Reset: both plates of the feedback capacitors shorted across
* small gates, since reset has 26 cycles to clear Cf1 and their junctions load the summing node
XRSG VGP RST VGM VSS sg13_lv_nmos w=2u l=0.13u
XRSO_N OUTP RST OUTM VSS sg13_lv_nmos w=4u l=0.13u
XRSO_P OUTP RSTB OUTM VDD sg13_lv_pmos w=4u l=0.13u

* Cs1, 7 units of 214 fF each side, top plate towards the summing node
XCS1P1 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1P2 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1P3 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1P4 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1P5 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1P6 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1P7 TOPP BOTP cap_cmim w=11.95u l=11.95u
XCS1M1 TOPM BOTM cap_cmim w=11.95u l=11.95u
XCS1M2 TOPM BOTM cap_cmim w=11.95u l=11.95u
XCS1M3 TOPM BOTM cap_cmim w=11.95u l=11.95u
XCS1M4 TOPM BOTM cap_cmim w=11.95u l=11.95u
XCS1M5 TOPM BOTM cap_cmim w=11.95u l=11.95u
XCS1M6 TOPM BOTM cap_cmim w=11.95u l=11.95u
XCS1M7 TOPM BOTM cap_cmim w=11.95u l=11.95u

* Cf1, 53 units each side: INP's charge reaches OUTP
XCF1P1 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P2 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P3 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P4 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P5 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P6 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P7 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P8 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P9 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P10 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P11 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P12 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P13 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P14 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P15 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P16 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P17 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P18 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P19 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P20 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P21 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P22 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P23 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P24 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P25 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P26 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P27 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P28 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P29 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P30 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P31 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P32 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P33 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P34 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P35 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P36 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P37 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P38 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P39 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P40 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P41 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P42 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P43 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P44 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P45 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P46 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P47 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P48 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P49 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P50 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P51 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P52 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1P53 VGM OUTP cap_cmim w=11.95u l=11.95u
XCF1M1 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M2 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M3 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M4 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M5 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M6 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M7 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M8 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M9 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M10 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M11 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M12 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M13 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M14 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M15 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M16 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M17 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M18 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M19 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M20 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M21 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M22 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M23 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M24 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M25 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M26 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M27 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M28 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M29 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M30 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M31 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M32 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M33 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M34 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M35 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M36 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M37 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M38 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M39 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M40 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M41 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M42 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M43 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M44 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M45 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M46 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M47 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M48 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M49 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M50 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M51 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M52 VGP OUTM cap_cmim w=11.95u l=11.95u
XCF1M53 VGP OUTM cap_cmim w=11.95u l=11.95u

.ends yarrin_int1_sc
