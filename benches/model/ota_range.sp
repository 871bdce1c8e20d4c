OTA output range: open-loop transfer of the OTA on its own bias, common mode servoed to VCM
* The command bench puts the corner's models and the cells ahead of this deck.

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Bben ben 0 V=v(vdd)
Vbenb benb 0 0
XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
XOTAX vdd 0 vcmi vcmi ox1 ox2 vbn vbp vbpc vbnc vbn yarrin_ota

* differential input about VCMI
Vid vid 0 0
Binp inp 0 V=v(vcmi)+v(vid)/2
Binm inm 0 V=v(vcmi)-v(vid)/2
XOTA vdd 0 inp inm outp outm cmc vbp vbpc vbnc vbn yarrin_ota
* each output loaded as in phase 1 by the next stage's sampling capacitance
XLP outp 0 cap_cmim w=40u l=40u
XLM outm 0 cap_cmim w=40u l=40u

* bench-only common-mode servo at CMC, as on the loop-gain bench
Bservo srv 0 V=v(vbn)+0.3*tanh(100*((v(outp)+v(outm))/2-v(vcm))/0.3)
Rservo srv cmc 1Meg

.control
dc vid -0.03 0.03 0.05m
let vod = v(outp) - v(outm)
wrdata transfer.txt vod
echo transfer recorded
.endc
.end
