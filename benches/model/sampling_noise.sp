First integrator frozen in phi1: noise sampled on Cs1 through the input and top-plate gates
* The command bench puts the corner's models and the cells ahead of this deck.

Vdd vdd 0 {vdd}
Vcmsrc vcms 0 {vdd/2}
Rcm vcms vcm 100
Ccm vcm 0 10n
Vrefp refps 0 {vdd/2+vref/2}
Rrefp refps refp 100
Crefp refp 0 10n
Vrefn refns 0 {vdd/2-vref/2}
Rrefn refns refn 100
Crefn refn 0 10n
* the bridge's two 1 kohm outputs
Vinp inps 0 {vdd/2} ac 1
Rinp inps inp 1k
Vinn inns 0 {vdd/2}
Rinn inns inn 1k

* phase 1
Vlow low 0 0
Bhigh high 0 V=v(vdd)
Rp1 high p1 50
Rp1d high p1d 50
Rp1b low p1b 50
Rp1db low p1db 50
Rp2 low p2 50
Rp2b high p2b 50
Rdp low dp 50
Rdpb high dpb 50
Rdn low dn 50
Rdnb high dnb 50
Rrst low rst 50
Rrstb high rstb 50
Bben ben 0 V=v(vdd)
Vbenb benb 0 0

XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
* The virtual grounds and outputs are off the sampling network in phase 1; resistors hold them.
XSC vdd 0 inp inn refp refn vcmi vgp vgm outp outm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int1_sc
Rvgp vgp vcmi 1k
Rvgm vgm vcmi 1k
Routp outp vcm 1k
Routm outm vcm 1k

* differential voltage across Cs1, the charge that phase 1 leaves on it
Bcs cs 0 V=(v(xsc.botp)-v(xsc.topp))-(v(xsc.botm)-v(xsc.topm))

.control
noise v(cs) vinp dec 10 1 100g
setplot noise2
let ktc_rms_uv = onoise_total*1e6
echo ktc_phi1_rms_uv = $&ktc_rms_uv
.endc
.end
