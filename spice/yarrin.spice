* Yarrin modulator, top level
* The sequencer is defined by the testbench: RTL through d_cosim, or its gate netlist on the kit's cells.
.include yarrin_int1.spice
.include yarrin_int2.spice

.subckt yarrin VDD VSS INP INN REFP REFN VCM CLK EN DOUT VALID

* Pads side and sequencer
XBUF VDD VSS CLK EN CLKI ENI BENI BEN BENB RSTI RST RSTB BIT DOUT VALIDI VALID yarrin_buf
XSEQ CLKI ENI BENI RSTI VALIDI VDD VSS yarrin_sequencer

* Bias and clocks
XBIAS VDD VSS BEN BENB VBP VBPC VBNC VBN VCMI yarrin_bias
XCLK VDD VSS CLKI BEN P1 P1B P1D P1DB P2 P2B P2D P2DB LAT yarrin_clkgen

* Loop
XINT1 VDD VSS INP INN REFP REFN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB V1P V1M yarrin_int1
XINT2 VDD VSS INP INN V1P V1M REFP REFN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB V2P V2M yarrin_int2
XCOMP VDD VSS V1P V1M V2P V2M VCM P2 P2B LAT BIT DECP DECM DONE yarrin_comp
XDAC VDD VSS DECP DECM DONE P2D DP DPB DN DNB yarrin_dac

* Wire loads (estimates): clock and DAC lines run across the macro
XWP1 P1 VSS cparasitic c=60f
XWP1B P1B VSS cparasitic c=60f
XWP1D P1D VSS cparasitic c=60f
XWP1DB P1DB VSS cparasitic c=60f
XWP2 P2 VSS cparasitic c=60f
XWP2B P2B VSS cparasitic c=60f
XWDP DP VSS cparasitic c=40f
XWDPB DPB VSS cparasitic c=40f
XWDN DN VSS cparasitic c=40f
XWDNB DNB VSS cparasitic c=40f
XWRST RST VSS cparasitic c=40f
XWRSTB RSTB VSS cparasitic c=40f
XWVCMI VCMI VSS cparasitic c=30f
.ends yarrin
