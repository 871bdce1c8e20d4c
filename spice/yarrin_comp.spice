* yarrin_comp: passive summer, StrongARM latch, SR latch and decision-done
.subckt yarrin_comp VDD VSS V1P V1M V2P V2M VCM P2 P2B LAT BIT DECP DECM DONE

* summing capacitors, 15 units on v1 and 19 on v2, 73.5 fF each
* Outside phi2 the bottom plates follow v1 and v2 while the top plates float, so the summing
* nodes carry (15 v1 + 19 v2)/34 with no sampling delay. Phi2 puts both plates back on VCM.
XCV1P1 sump b1p cap_cmim w=7u l=7u
XCV1P2 sump b1p cap_cmim w=7u l=7u
XCV1P3 sump b1p cap_cmim w=7u l=7u
XCV1P4 sump b1p cap_cmim w=7u l=7u
XCV1P5 sump b1p cap_cmim w=7u l=7u
XCV1P6 sump b1p cap_cmim w=7u l=7u
XCV1P7 sump b1p cap_cmim w=7u l=7u
XCV1P8 sump b1p cap_cmim w=7u l=7u
XCV1P9 sump b1p cap_cmim w=7u l=7u
XCV1P10 sump b1p cap_cmim w=7u l=7u
XCV1P11 sump b1p cap_cmim w=7u l=7u
XCV1P12 sump b1p cap_cmim w=7u l=7u
XCV1P13 sump b1p cap_cmim w=7u l=7u
XCV1P14 sump b1p cap_cmim w=7u l=7u
XCV1P15 sump b1p cap_cmim w=7u l=7u
XCV1M1 summ b1m cap_cmim w=7u l=7u
XCV1M2 summ b1m cap_cmim w=7u l=7u
XCV1M3 summ b1m cap_cmim w=7u l=7u
XCV1M4 summ b1m cap_cmim w=7u l=7u
XCV1M5 summ b1m cap_cmim w=7u l=7u
XCV1M6 summ b1m cap_cmim w=7u l=7u
XCV1M7 summ b1m cap_cmim w=7u l=7u
XCV1M8 summ b1m cap_cmim w=7u l=7u
XCV1M9 summ b1m cap_cmim w=7u l=7u
XCV1M10 summ b1m cap_cmim w=7u l=7u
XCV1M11 summ b1m cap_cmim w=7u l=7u
XCV1M12 summ b1m cap_cmim w=7u l=7u
XCV1M13 summ b1m cap_cmim w=7u l=7u
XCV1M14 summ b1m cap_cmim w=7u l=7u
XCV1M15 summ b1m cap_cmim w=7u l=7u
XCV2P1 sump b2p cap_cmim w=7u l=7u
XCV2P2 sump b2p cap_cmim w=7u l=7u
XCV2P3 sump b2p cap_cmim w=7u l=7u
XCV2P4 sump b2p cap_cmim w=7u l=7u
XCV2P5 sump b2p cap_cmim w=7u l=7u
XCV2P6 sump b2p cap_cmim w=7u l=7u
XCV2P7 sump b2p cap_cmim w=7u l=7u
XCV2P8 sump b2p cap_cmim w=7u l=7u
XCV2P9 sump b2p cap_cmim w=7u l=7u
XCV2P10 sump b2p cap_cmim w=7u l=7u
XCV2P11 sump b2p cap_cmim w=7u l=7u
XCV2P12 sump b2p cap_cmim w=7u l=7u
XCV2P13 sump b2p cap_cmim w=7u l=7u
XCV2P14 sump b2p cap_cmim w=7u l=7u
XCV2P15 sump b2p cap_cmim w=7u l=7u
XCV2P16 sump b2p cap_cmim w=7u l=7u
XCV2P17 sump b2p cap_cmim w=7u l=7u
XCV2P18 sump b2p cap_cmim w=7u l=7u
XCV2P19 sump b2p cap_cmim w=7u l=7u
XCV2M1 summ b2m cap_cmim w=7u l=7u
XCV2M2 summ b2m cap_cmim w=7u l=7u
XCV2M3 summ b2m cap_cmim w=7u l=7u
XCV2M4 summ b2m cap_cmim w=7u l=7u
XCV2M5 summ b2m cap_cmim w=7u l=7u
XCV2M6 summ b2m cap_cmim w=7u l=7u
XCV2M7 summ b2m cap_cmim w=7u l=7u
XCV2M8 summ b2m cap_cmim w=7u l=7u
XCV2M9 summ b2m cap_cmim w=7u l=7u
XCV2M10 summ b2m cap_cmim w=7u l=7u
XCV2M11 summ b2m cap_cmim w=7u l=7u
XCV2M12 summ b2m cap_cmim w=7u l=7u
XCV2M13 summ b2m cap_cmim w=7u l=7u
XCV2M14 summ b2m cap_cmim w=7u l=7u
XCV2M15 summ b2m cap_cmim w=7u l=7u
XCV2M16 summ b2m cap_cmim w=7u l=7u
XCV2M17 summ b2m cap_cmim w=7u l=7u
XCV2M18 summ b2m cap_cmim w=7u l=7u
XCV2M19 summ b2m cap_cmim w=7u l=7u

* bottom plates to v1 and v2 while phi2 is low
* These gates stay on through the non-overlap, when the latch fires. With the bottom plates
* left floating, the summing nodes would see only their parasitics, and the kickback of the
* latch (35 mV in a run at tt) would swamp a 1 mV input.
XSB1P_N b1p P2B V1P VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSB1P_P b1p P2 V1P VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSB1M_N b1m P2B V1M VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSB1M_P b1m P2 V1M VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSB2P_N b2p P2B V2P VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSB2P_P b2p P2 V2P VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSB2M_N b2m P2B V2M VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSB2M_P b2m P2 V2M VDD sg13_lv_pmos w=4u l=0.13u ng=2

* both plates to VCM in phi2
* 2/0.13 um gates: phi2 has about 90 ns to return the array to VCM, and smaller gates inject less.
XRB1P_N b1p P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XRB1P_P b1p P2B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRB1M_N b1m P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XRB1M_P b1m P2B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRB2P_N b2p P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XRB2P_P b2p P2B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRB2M_N b2m P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XRB2M_P b2m P2B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRSUMP_N sump P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XRSUMP_P sump P2B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRSUMM_N summ P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XRSUMM_P summ P2B VCM VDD sg13_lv_pmos w=2u l=0.13u

* StrongARM, evaluating while LAT is high
* NMOS input at VCM keeps 0.54 V of gate drive at 1.08 V. The tail is L = 0.18 um because LAT
* is low in power-down and this stack then sees the whole supply.
XMTAIL tail LAT VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
* Wide inputs for gm at that low drive: a 0.5 mV decision took 3.3 ns at ss_cold in a block run.
* Cross-coupled pairs stay at 2 um, since their own capacitance slows regeneration.
XMINP dip sump tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMINM dim summ tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMNXP outa outb dip VSS sg13_lv_nmos w=2u l=0.13u
XMNXM outb outa dim VSS sg13_lv_nmos w=2u l=0.13u
XMPXP outa outb VDD VDD sg13_lv_pmos w=2u l=0.13u
XMPXM outb outa VDD VDD sg13_lv_pmos w=2u l=0.13u

* precharge of outputs and inner nodes
* 1 um is enough, since precharge has the whole of phi1.
XMPRA outa LAT VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPRB outb LAT VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPRP dip LAT VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPRM dim LAT VDD VDD sg13_lv_pmos w=1u l=0.13u

* output inverters
* The SR latch hangs behind inverters. Driven straight from outa and outb, the side whose latch
* output had to flip kicked its own StrongARM output back up, and the last bit won every
* 1 mV decision in a run at tt.
XMIAN DECP outa VSS VSS sg13_lv_nmos w=1u l=0.13u
XMIAP DECP outa VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMIBN DECM outb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMIBP DECM outb VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* SR latch for the bitstream, NOR pair
* DECP rises when the P summing node is higher, which sets BIT. BIT holds through phi1 for DOUT.
XMLQN1 BIT DECM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLQN2 BIT bitb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLQP1 lq DECM VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMLQP2 BIT bitb lq VDD sg13_lv_pmos w=1.5u l=0.13u
XMLBN1 bitb DECP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLBN2 bitb BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLBP1 lb DECP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMLBP2 bitb BIT lb VDD sg13_lv_pmos w=1.5u l=0.13u

* decision-done, DECP xor DECM
* The reference switches take DECP and DECM, which hold through phi2 because LAT stays high,
* and never a latched bit, which would show last cycle's decision until the latch flips.
* The xor keeps both references off if a slow decision ever drives both sides.
XMWAN waiting DECP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMWBN waiting DECM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMWAP wp DECP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMWBP waiting DECM wp VDD sg13_lv_pmos w=1.5u l=0.13u
XMBAN bothb DECP bn VSS sg13_lv_nmos w=1u l=0.13u
XMBBN bn DECM VSS VSS sg13_lv_nmos w=1u l=0.13u
XMBAP bothb DECP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMBBP bothb DECM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMBIN both bothb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBIP both bothb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMDON1 DONE waiting VSS VSS sg13_lv_nmos w=1u l=0.13u
XMDON2 DONE both VSS VSS sg13_lv_nmos w=1u l=0.13u
XMDOP1 dp waiting VDD VDD sg13_lv_pmos w=3u l=0.13u
XMDOP2 DONE both dp VDD sg13_lv_pmos w=3u l=0.13u

* wiring
XWSP sump VSS cparasitic c=10f
XWSM summ VSS cparasitic c=10f
XWBIT BIT VSS cparasitic c=20f
XWDECP DECP VSS cparasitic c=20f
XWDECM DECM VSS cparasitic c=20f
XWDONE DONE VSS cparasitic c=20f
.ends
