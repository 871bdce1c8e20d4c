* yarrin_clkgen: non-overlapping two-phase clock with delayed phases and latch clock
.subckt yarrin_clkgen VDD VSS CLKI BEN P1 P1B P1D P1DB P2 P2B P2D P2DB LAT
* Every PMOS is L = 0.18 um: at ff_hot it leaks 2.6 nA/um against 8.2 nA/um at 0.13 um for 64% of the drive,
* which holds the generator to 0.16 uA in power-down at ff_hot. NMOS stay at 0.13 um (3.7 nA/um, the minimum).

* clock complement
XMN_CLKB clkb CLKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_CLKB clkb CLKI VDD VDD sg13_lv_pmos w=0.6u l=0.18u

* enable gating, low selects a phase
XMN_G1A g1 CLKI g1s VSS sg13_lv_nmos w=0.6u l=0.13u
XMN_G1B g1s BEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_G1A g1 CLKI VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_G1B g1 BEN VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_G2A g2 clkb g2s VSS sg13_lv_nmos w=0.6u l=0.13u
XMN_G2B g2s BEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_G2A g2 clkb VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_G2B g2 BEN VDD VDD sg13_lv_pmos w=0.6u l=0.18u

* phase 1 set, held off until P2D has fallen
XMN_A1A a1 g1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_A1B a1 P2D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A1A a1s P2D VDD VDD sg13_lv_pmos w=1.2u l=0.18u
XMP_A1B a1 g1 a1s VDD sg13_lv_pmos w=1.2u l=0.18u

* phase 2 set, held off until the late copy of P1D has fallen
XMN_A2A a2 g2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_A2B a2 k3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A2A a2s k3 VDD VDD sg13_lv_pmos w=1.2u l=0.18u
XMP_A2B a2 g2 a2s VDD sg13_lv_pmos w=1.2u l=0.18u

* phase 1 pre-drivers
XMN_B1 b1 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_B1 b1 a1 VDD VDD sg13_lv_pmos w=1u l=0.18u
XMN_T1 t1 b1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_T1 t1 b1 VDD VDD sg13_lv_pmos w=2u l=0.18u
XMN_U1 u1 t1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_U1 u1 t1 VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_V1 v1 u1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_V1 v1 u1 VDD VDD sg13_lv_pmos w=1.6u l=0.18u

* phase 1 drivers, 0.3 pF each
XMN_P1 P1 u1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P1 P1 u1 VDD VDD sg13_lv_pmos w=4u l=0.18u
XMN_P1B P1B v1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P1B P1B v1 VDD VDD sg13_lv_pmos w=4u l=0.18u

* phase 1 delay
* The rsil sets most of the 0.5 to 1 ns delay into MOS gate capacitance, which unlike cap_cmim does not follow
* the passives corner, and the c1, e1 stages cancel b1, t1 of the undelayed path. The capacitors here and on d2
* and h1 are PMOS only, because these nodes sit at VDD in power-down, where a 1.9/1.9 um NMOS gate drew 18 nA
* at ff_hot. A PMOS capacitor is larger while its node is low, which lengthens the falling lag, so e1 and
* e2 switch low (0.75/0.8 um) to even out the two edges. Every lag then lies within 0.56 to 0.96 ns.
XMN_C1 c1 a1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_C1 c1 a1 VDD VDD sg13_lv_pmos w=4u l=0.18u
XR_D1 c1 d1 VSS rsil w=0.5u l=360u
XMP_K1 VDD d1 VDD VDD sg13_lv_pmos w=2.7u l=2.7u
XMN_E1 e1 d1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XMP_E1 e1 d1 VDD VDD sg13_lv_pmos w=0.8u l=0.18u
XMN_UD1 ud1 e1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_UD1 ud1 e1 VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_VD1 vd1 ud1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_VD1 vd1 ud1 VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_P1D P1D ud1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P1D P1D ud1 VDD VDD sg13_lv_pmos w=4u l=0.18u
XMN_P1DB P1DB vd1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P1DB P1DB vd1 VDD VDD sg13_lv_pmos w=4u l=0.18u

* late copy of P1D for the phase 2 set
* The comparator fires at the fall of P1 and must decide before P2 takes its inputs to VCM, so
* this RC and the two stages after it stretch only the P1-to-P2 gap.
XMN_F1 f1 e1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_F1 f1 e1 VDD VDD sg13_lv_pmos w=1u l=0.18u
XR_H1 f1 h1 VSS rsil w=0.5u l=300u
XMP_CH1 VDD h1 VDD VDD sg13_lv_pmos w=4.2u l=4.2u
XMN_KL1 k1 h1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_KL1 k1 h1 VDD VDD sg13_lv_pmos w=1u l=0.18u
* two more stages, each into a MOS capacitor, hold phase 2 off until the latch has decided, before
* phi2 resets the comparator's summing array: about 2.4 ns at ss_cold with ordinary edges. A longer
* RC gained only 0.8 ns for each 300 um, and with 600 um the modulator bench stopped with a time
* step too small. k1 and k3 sit low in power-down and k2 high, so no capacitor has a field
* across its gate there.
* 2.7/2.7 um as on d1 and d2, some 80 fF of gate in inversion against KL1's 0.5/1 um drive
XMN_CK1 VSS k1 VSS VSS sg13_lv_nmos w=2.7u l=2.7u
* minimum stage: its weak PMOS into CK2 sets most of the added delay, on the edge that starts phase 2
XMN_KL2 k2 k1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_KL2 k2 k1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_CK2 VDD k2 VDD VDD sg13_lv_pmos w=2.7u l=2.7u
* sized as KL1, which drove the a2 gates before these stages, for the same edge there
XMN_KL3 k3 k2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_KL3 k3 k2 VDD VDD sg13_lv_pmos w=1u l=0.18u

* phase 2 pre-drivers
XMN_B2 b2 a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_B2 b2 a2 VDD VDD sg13_lv_pmos w=1u l=0.18u
XMN_T2 t2 b2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_T2 t2 b2 VDD VDD sg13_lv_pmos w=2u l=0.18u
XMN_U2 u2 t2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_U2 u2 t2 VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_V2 v2 u2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_V2 v2 u2 VDD VDD sg13_lv_pmos w=1.6u l=0.18u

* phase 2 drivers
XMN_P2 P2 u2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P2 P2 u2 VDD VDD sg13_lv_pmos w=4u l=0.18u
XMN_P2B P2B v2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P2B P2B v2 VDD VDD sg13_lv_pmos w=4u l=0.18u

* phase 2 delay
* XR_D2 is longer than XR_D1 because P2D carries only the DAC gates and so runs ahead of the heavily
* loaded P2.
XMN_C2 c2 a2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_C2 c2 a2 VDD VDD sg13_lv_pmos w=4u l=0.18u
XR_D2 c2 d2 VSS rsil w=0.5u l=450u
XMP_K2 VDD d2 VDD VDD sg13_lv_pmos w=2.7u l=2.7u
XMN_E2 e2 d2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XMP_E2 e2 d2 VDD VDD sg13_lv_pmos w=0.8u l=0.18u
XMN_UD2 ud2 e2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_UD2 ud2 e2 VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_VD2 vd2 ud2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_VD2 vd2 ud2 VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_P2D P2D ud2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P2D P2D ud2 VDD VDD sg13_lv_pmos w=4u l=0.18u
XMN_P2DB P2DB vd2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_P2DB P2DB vd2 VDD VDD sg13_lv_pmos w=4u l=0.18u

* latch clock, high from the fall of P1 to the start of the next phase 1
* b1 falls one stage after a1 rises, which drops LAT before P1 rises. P1B alone dropped it 0.26 ns
* after P1 rose at tt and 0.48 ns at ss_cold.
XMN_L1A lat1 P1B lat1s VSS sg13_lv_nmos w=0.9u l=0.13u
XMN_L1B lat1s BEN lat1t VSS sg13_lv_nmos w=0.9u l=0.13u
XMN_L1C lat1t b1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMP_L1A lat1 P1B VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_L1B lat1 BEN VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_L1C lat1 b1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_LAT LAT lat1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_LAT LAT lat1 VDD VDD sg13_lv_pmos w=2u l=0.18u

* phase line wiring
XW_P1 P1 VSS cparasitic c=50f
XW_P1B P1B VSS cparasitic c=50f
XW_P1D P1D VSS cparasitic c=50f
XW_P1DB P1DB VSS cparasitic c=50f
XW_P2 P2 VSS cparasitic c=50f
XW_P2B P2B VSS cparasitic c=50f
XW_P2D P2D VSS cparasitic c=50f
XW_P2DB P2DB VSS cparasitic c=50f
XW_LAT LAT VSS cparasitic c=20f
.ends
