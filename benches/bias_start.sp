Bias generator start-up after a supply ramp and after the enable
.include ../spice/yarrin_bias.spice
.include ../spice/yarrin_ota.spice

* case 1: VDD ramps from 0 in 1 us with the enable high
Vdd1 vdd1 0 pwl(0 0 0.1u 0 1.1u {vdd})
Bben1 ben1s 0 V=v(vdd1)
Rben1 ben1s ben1 50
Vbenb1 benb1 0 0
XBIAS1 vdd1 0 ben1 benb1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 yarrin_bias
Vsense1 vdd1 vo1 0
XOTA1A vo1 0 vcmi1 vcmi1 vcm1 vcm1 vbn1 vbp1 vbpc1 vbnc1 vbn1 yarrin_ota
XOTA1B vdd1 0 vcmi1 vcmi1 vcm1 vcm1 vbn1 vbp1 vbpc1 vbnc1 vbn1 yarrin_ota
Bvcm1 vcm1 0 V=v(vdd1)/2

* case 2: VDD up, the enable rises at 1 us from a 50 ohm driver with 0.5 ns edges
Vdd2 vdd2 0 {vdd}
Vben2 ben2s 0 pulse(0 {vdd} 1u 0.5n 0.5n 1 2)
Rben2 ben2s ben2 50
Vbenb2 benb2s 0 pulse({vdd} 0 1u 0.5n 0.5n 1 2)
Rbenb2 benb2s benb2 50
Vsupb2 vdd2 vb2 0
XBIAS2 vb2 0 ben2 benb2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 yarrin_bias
Vsense2 vdd2 vo2 0
XOTA2A vo2 0 vcmi2 vcmi2 vcm2 vcm2 vbn2 vbp2 vbpc2 vbnc2 vbn2 yarrin_ota
XOTA2B vdd2 0 vcmi2 vcmi2 vcm2 vcm2 vbn2 vbp2 vbpc2 vbnc2 vbn2 yarrin_ota
Vvcm2 vcm2s 0 {vdd/2}
Rvcm2 vcm2s vcm2 100
Cvcm2 vcm2 0 10n

.control
* The OTA's supply current (tail and both top sources, all mirrored from VBP) stands for the
* bias current. Its outputs sit on VCM, so every mirror stays saturated.
save i(vsense1) i(vsense2) i(vsupb2) i(vdd2)
tran 2n 16u
let i1 = abs(i(vsense1))
let i2 = abs(i(vsense2))
meas tran f1 avg i1 from=14u to=16u
meas tran f2 avg i2 from=14u to=16u
let e1 = abs(i1 - f1)/f1 - 0.05
let e2 = abs(i2 - f2)/f2 - 0.05
meas tran t1 when e1=0 fall=last
meas tran t2 when e2=0 fall=last
let start1 = (t1 - 0.1u)*1e6
let start2 = (t2 - 1u)*1e6
let worst = max(start1, start2)

* power-down current of the bias and one OTA pair before the enable, and the bias's own current
meas tran ipd avg i(vdd2) from=0.7u to=0.9u
meas tran ibias avg i(vsupb2) from=14u to=16u
let pd_ua = abs(ipd)*1e6
let bias_ua = abs(ibias)*1e6
let ota_ua = f2*1e6
* A core that never started would settle at once on its leakage, so the figure needs the OTA
* current of both cases above 50 uA (165 uA at tt).
if f1 > 50e-6 and f2 > 50e-6
  echo start_us = $&worst
else
  echo bias did not start, no figure
end
echo start_ramp_us = $&start1
echo start_en_us = $&start2
echo pd_leak_ua = $&pd_ua
echo bias_ua = $&bias_ua
echo ota_ua = $&ota_ua
.endc
.end
