* Second integrator
.subckt yarrin_int2 VDD VSS INP INN V1P V1M REFP REFN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB V2P V2M
XSC VDD VSS INP INN V1P V1M REFP REFN VCMI VGP VGM V2P V2M P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB yarrin_int2_sc
XOTA VDD VSS VGP VGM V2P V2M CMC VBP VBPC VBNC VBN yarrin_ota
XCMFB VDD VSS V2P V2M CMC VCM VBN P1 P1B P2 P2B yarrin_cmfb
.ends yarrin_int2
