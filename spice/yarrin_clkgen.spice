* yarrin_clkgen: non-overlapping two-phase clock with delayed phases and latch clock
.subckt yarrin_clkgen VDD VSS CLKI BEN P1 P1B P1D P1DB P2 P2B P2D P2DB LAT
* Every PMOS is L = 0.18 um: at ff_hot it leaks 2.6 nA/um against 8.2 nA/um at 0.13 um for 64% of the drive,
* which holds the generator to 0.17 uA in power-down at ff_hot. NMOS stay at 0.13 um (3.7 nA/um, the minimum).

* gated clock, high while CLK is low, for the latch clock and the phase delay
* 1 um, as it drives the delay driver and the latch clock gate
XMN_CKGA clkg CLKI clkgs VSS sg13_lv_nmos w=1u l=0.13u
XMN_CKGB clkgs BEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_CKGA clkg CLKI VDD VDD sg13_lv_pmos w=1u l=0.18u
XMP_CKGB clkg BEN VDD VDD sg13_lv_pmos w=1u l=0.18u

* phase delay
* Both phases run 4 to 11 ns behind CLK, while LAT rises straight from the falling CLK edge. The
* comparator so decides at the end of phi1, with v1 and v2 still held and before the second
* integrator's sampling gates open on v1. A 0.1 mV decision ends 3.6 ns before P1 falls at
* ss_cold, and 1.4 ns before with best-case passives. Resetting the summing array only after
* DONE would leave it floating under the latch's kickback while v2 moves, and the StrongARM
* would have to decide 0.1 mV in 2.9 ns at ss_cold instead of 3.7 ns. Both edges move together,
* so neither phase gets shorter. The driver's NMOS starts phase 2 and its weaker PMOS ends it,
* so a mismatch of the two edges lengthens phi2. The cap_cmim has no gate leakage at either
* rest level.
* 2 um driver, well below the 8 kohm rsil
XMN_CKE clke clkg VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_CKE clke clkg VDD VDD sg13_lv_pmos w=2u l=0.18u
* 8 kohm into 0.94 pF: the shortest delay, at ss with best-case passives, still ends a 0.1 mV
* decision before P1 falls
XR_CKD clke clkr VSS rsil w=0.5u l=570u
XC_CKD clkr VSS cap_cmim w=25u l=25u
* small inverters, as only the two enable gates follow
XMN_CKD clkdb clkr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_CKD clkdb clkr VDD VDD sg13_lv_pmos w=1u l=0.18u
XMN_CLKD clkd clkdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_CLKD clkd clkdb VDD VDD sg13_lv_pmos w=0.6u l=0.18u

* enable gating, low selects a phase
XMN_G1A g1 clkd g1s VSS sg13_lv_nmos w=0.6u l=0.13u
XMN_G1B g1s BEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_G1A g1 clkd VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_G1B g1 BEN VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_G2A g2 clkdb g2s VSS sg13_lv_nmos w=0.6u l=0.13u
XMN_G2B g2s BEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_G2A g2 clkdb VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_G2B g2 BEN VDD VDD sg13_lv_pmos w=0.6u l=0.18u

* phase 1 set, held off until P2D has fallen
XMN_A1A a1 g1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_A1B a1 P2D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A1A a1s P2D VDD VDD sg13_lv_pmos w=1.2u l=0.18u
XMP_A1B a1 g1 a1s VDD sg13_lv_pmos w=1.2u l=0.18u

* phase 2 set, held off until the late copy of P1D has fallen
XMN_A2A a2 g2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_A2B a2 k1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_A2A a2s k1 VDD VDD sg13_lv_pmos w=1.2u l=0.18u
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
* This RC stretches only the P1-to-P2 gap, to 2.3 ns at ff_hot and 4.0 ns at ss_hot.
XMN_F1 f1 e1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_F1 f1 e1 VDD VDD sg13_lv_pmos w=1u l=0.18u
XR_H1 f1 h1 VSS rsil w=0.5u l=300u
XMP_CH1 VDD h1 VDD VDD sg13_lv_pmos w=4.2u l=4.2u
XMN_KL1 k1 h1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_KL1 k1 h1 VDD VDD sg13_lv_pmos w=1u l=0.18u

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

* latch clock, high from the falling CLK edge to the start of the next phase 1
* clke low raises LAT straight from CLK, and a1 low holds it through phi2. LAT falls one stage
* after a1 rises, against four stages to P1.
* minimum inverter, since BEN only moves at wake-up and power-down
XMN_BENB benb BEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_BENB benb BEN VDD VDD sg13_lv_pmos w=0.6u l=0.18u
* 2 um stacks drive the 40 fF of LAT, and the a1 devices stay at 1 um because a1 also starts
* both phase 1 paths, whose lag must stay under 1 ns. benb only holds LAT low in power-down.
XMN_LATA LAT clke lats VSS sg13_lv_nmos w=2u l=0.13u
XMN_LATB lats a1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMN_LATC LAT benb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_LATA latp clke VDD VDD sg13_lv_pmos w=2u l=0.18u
XMP_LATB latp a1 VDD VDD sg13_lv_pmos w=1u l=0.18u
XMP_LATC LAT benb latp VDD sg13_lv_pmos w=2u l=0.18u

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
