* yarrin_dac: reference switch controls from the comparator decision, DONE and P2D
.subckt yarrin_dac VDD VSS Q QB DONE P2D DP DPB DN DNB
* PMOS are L = 0.18 um, a third of the ff_hot leakage of 0.13 um for 64% of the drive.

* positive reference gate
XMN_NPA np Q npa VSS sg13_lv_nmos w=0.9u l=0.13u
XMN_NPB npa DONE npb VSS sg13_lv_nmos w=0.9u l=0.13u
XMN_NPC npb P2D VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMP_NPA np Q VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_NPB np DONE VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_NPC np P2D VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_AP ap np VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_AP ap np VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_BP bp ap VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_BP bp ap VDD VDD sg13_lv_pmos w=1.6u l=0.18u

* positive reference drivers, 0.3 pF each
* 2/6 um gives 0.5 ns edges at tt
XMN_DPB DPB ap VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_DPB DPB ap VDD VDD sg13_lv_pmos w=6u l=0.18u
XMN_DP DP bp VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_DP DP bp VDD VDD sg13_lv_pmos w=6u l=0.18u

* negative reference gate
XMN_NNA nn QB nna VSS sg13_lv_nmos w=0.9u l=0.13u
XMN_NNB nna DONE nnb VSS sg13_lv_nmos w=0.9u l=0.13u
XMN_NNC nnb P2D VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMP_NNA nn QB VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_NNB nn DONE VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMP_NNC nn P2D VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XMN_AN an nn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_AN an nn VDD VDD sg13_lv_pmos w=1.6u l=0.18u
XMN_BN bn an VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP_BN bn an VDD VDD sg13_lv_pmos w=1.6u l=0.18u

* negative reference drivers
XMN_DNB DNB an VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_DNB DNB an VDD VDD sg13_lv_pmos w=6u l=0.18u
XMN_DN DN bn VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_DN DN bn VDD VDD sg13_lv_pmos w=6u l=0.18u

* reference switch line wiring
XW_DP DP VSS cparasitic c=50f
XW_DPB DPB VSS cparasitic c=50f
XW_DN DN VSS cparasitic c=50f
XW_DNB DNB VSS cparasitic c=50f
.ends
