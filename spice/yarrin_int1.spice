* First integrator
.subckt yarrin_int1 VDD VSS INP INN REFP REFN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB V1P V1M
XSC VDD VSS INP INN REFP REFN VCMI VGP VGM V1P V1M P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB yarrin_int1_sc
XOTA VDD VSS VGP VGM V1P V1M CMC VBP VBPC VBNC VBN yarrin_ota
XCMFB VDD VSS V1P V1M CMC VCM VBN P1 P1B P2 P2B yarrin_cmfb
.ends yarrin_int1
