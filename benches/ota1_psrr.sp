OTA1 supply rejection in the first integrator, 1 Hz to 1 MHz
.include ../spice/yarrin_bias.spice
.include ../spice/yarrin_ota.spice
.include ../spice/yarrin_cmfb.spice
.include ../spice/yarrin_int1_sc.spice
.include ../spice/yarrin_int2_sc.spice
.include ../spice/yarrin_comp.spice

* supply, references and input
Vdd vdd 0 dc {vdd} ac 1
Vcmsrc vcms 0 {vdd/2}
Rcm vcms vcm 100
Ccm vcm 0 10n
Vrefp refps 0 {vdd/2+vref/2}
Rrefp refps refp 100
Crefp refp 0 10n
Vrefn refns 0 {vdd/2-vref/2}
Rrefn refns refn 100
Crefn refn 0 10n
Vinp inps 0 {vdd/2}
Rinp inps inp 1k
Vinn inns 0 {vdd/2}
Rinn inns inn 1k

* switch controls held at DC, one selector per phase group
Vsel1 sel1 0 1
Vsel2 sel2 0 0
Vseld seld 0 0
Vselr selr 0 0
Bp1 p1s 0 V=v(vdd)*v(sel1)
Bp1b p1bs 0 V=v(vdd)*(1-v(sel1))
Bp2 p2s 0 V=v(vdd)*v(sel2)
Bp2b p2bs 0 V=v(vdd)*(1-v(sel2))
Bdp dps 0 V=v(vdd)*v(seld)
Bdpb dpbs 0 V=v(vdd)*(1-v(seld))
Brst rsts 0 V=v(vdd)*v(selr)
Brstb rstbs 0 V=v(vdd)*(1-v(selr))
Rp1 p1s p1 50
Rp1d p1s p1d 50
Rp1b p1bs p1b 50
Rp1db p1bs p1db 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50
Rdp dps dp 50
Rdpb dpbs dpb 50
Vdn dn 0 0
Bdnb dnb 0 V=v(vdd)
Rrst rsts rst 50
Rrstb rstbs rstb 50
Bben ben 0 V=v(vdd)
Vbenb benb 0 0

* bias, shared by both OTAs as in the macro
XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
XOTAX vdd 0 vcmi vcmi ox1 ox2 vbn vbp vbpc vbnc vbn yarrin_ota

* first integrator with its OTA and CMFB, closed loop
XSC vdd 0 inp inn refp refn vcmi vgp vgm outp outm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int1_sc
XOTA vdd 0 vgp vgm outp outm cmc vbp vbpc vbnc vbn yarrin_ota
XCMFB vdd 0 outp outm cmc vcm vbn p1 p1b p2 p2b yarrin_cmfb

* next stage: second integrator's switches and capacitors
* Its virtual grounds only reach v1 through open switches, so a resistor to VCMI holds them.
XLOAD vdd 0 inp inn outp outm refp refn vcmi vg2 vg2 vcm vcm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int2_sc
Rvg2 vg2 vcmi 1k

* next stage: the comparator itself, its summing array on this output in phi1
* OTA2's output stands at VCM. LAT stays low, as in phi1: in phi2 the array is off this output, and a
* latch held in evaluation would sit at its balanced point in the operating point.
Vlat lat 0 0
XCOMP vdd 0 outp outm vcm vcm vcm p2 p2b lat cbit cdecp cdecm cdone yarrin_comp
* The floating summing nodes get a DC path like the others below; without it the cold
* operating point fails to converge.
Rdsp vcm dsp1 1G
Ldsp dsp1 xcomp.sump 1T
Rdsm vcm dsm1 1G
Ldsm dsm1 xcomp.summ 1T

* Cs1 at DC: in operation it returns each summing node to VCMI every phi1, 1/(1.5 pF x 5.12 MHz)
Rscp vgp vcmi 130k
Rscm vgm vcmi 130k

* DC paths across the feedback capacitors
* In the running modulator an error at int1's input reaches v1 with a gain of 2 g1 at low
* frequency, so a current into a summing node gives 2/(Cf1 x 5.12 MHz) = 59 kohm at v1, and each
* Cf1 gets that resistor. A 1 Tohm path here left the loop open below a few hundred hertz against
* the 130 kohm, and mismatch then drove the outputs to the rails. Each resistor runs from a copy of
* the output shifted by the charge Cf1 holds in operation (output at VCM, summing node at VCMI).
* CMC is servoed to put the output common mode at VCM through 1 TH, which is open from 1 Hz up. Its
* resistor is only 1 Mohm, because at ff_hot the gate leakage of the CMC sinks dropped 0.3 V across
* 1 Gohm and lost the operating point.
* The paths also set the differential output to the state in vstate: in the running loop v1 sits
* away from zero, and the rejection falls as it does, so every state up to v1's peak swing is read.
Vstate vstate 0 0
Bshp shp 0 V=v(outp)-v(vcm)-v(vstate)/2+v(vcmi)
Rdcp shp vgm 59k
Bshm shm 0 V=v(outm)-v(vcm)+v(vstate)/2+v(vcmi)
Rdcm shm vgp 59k
Bservo srv 0 V=v(vbn)+0.3*tanh(100*((v(outp)+v(outm))/2-v(vcm))/0.3)
Rservo srv srv1 1Meg
Lservo srv1 cmc 1T

.control
let ok = 1
* device suffixes, since a variable name would swallow a dot
set pvdss = ".nsg13_lv_pmos[vdss]"
set nvdss = ".nsg13_lv_nmos[vdss]"

* phi1 and phi2; reset shorts the outputs
set phases = ( phi1 phi2 )
set sel1 = ( 1 0 )
set sel2 = ( 0 1 )
set seld = ( 0 1 )
* output range: the largest state, either sign and phase, with every OTA device saturated
* The replicas' saturation voltages do not move with the output state, so one operating point gives
* them and a DC sweep of the state gives every drain-source voltage. The coefficient selection
* scales both integrators to this range (make range).
set range = 1
set k = 1
foreach phase $phases
  alter vsel1 dc = $sel1[$k]
  alter vsel2 dc = $sel2[$k]
  alter vseld dc = $seld[$k]
  alter vselr dc = 0
  alter vstate dc = 0
  op
  let vdss = @n.xbias.xm1$pvdss
  set top = $&vdss
  let vdss = @n.xbias.xmpca$pvdss
  set pcascode = $&vdss
  let vdss = @n.xbias.xmnca$nvdss
  set ncascode = $&vdss
  let vdss = @n.xbias.xmnpc$nvdss
  set sink = $&vdss
  foreach sign 1 -1
    let stop = $sign * 0.6
    let step = $sign * 0.005
    dc vstate 0 $&stop $&step
    * elementwise minimum, (a + b - |a - b|)/2
    let worst = v(vdd) - v(xota.tail) - $top
    let m = v(xota.tail) - v(xota.foldp) - $top
    let worst = (worst + m - abs(worst - m))/2
    let m = v(xota.tail) - v(xota.foldm) - $top
    let worst = (worst + m - abs(worst - m))/2
    let m = v(vdd) - v(xota.srcp) - $top
    let worst = (worst + m - abs(worst - m))/2
    let m = v(vdd) - v(xota.srcm) - $top
    let worst = (worst + m - abs(worst - m))/2
    let m = v(xota.srcp) - v(outp) - $pcascode
    let worst = (worst + m - abs(worst - m))/2
    let m = v(xota.srcm) - v(outm) - $pcascode
    let worst = (worst + m - abs(worst - m))/2
    let m = v(outp) - v(xota.foldp) - $ncascode
    let worst = (worst + m - abs(worst - m))/2
    let m = v(outm) - v(xota.foldm) - $ncascode
    let worst = (worst + m - abs(worst - m))/2
    let m = v(xota.foldp) - $sink
    let worst = (worst + m - abs(worst - m))/2
    let m = v(xota.foldm) - $sink
    let worst = (worst + m - abs(worst - m))/2
    * the first state that leaves saturation; a sweep that never does reads 10
    let first = vecmin(abs(v(vstate)) + 10 * (worst ge 0))
    let reach = first - 0.005
    echo range_$phase with sign $sign: first state out of saturation $&first V
    if reach < $range
      set range = $&reach
    end
    destroy all
  end
  let next = $k + 1
  set k = $&next
end
if $range > 0 and $range < 0.6
  echo sat_range_v = $range
else
  echo no state in saturation up to 0.6 V, or none at all: no range figure
end

* differential output states: balance and quarters of v1's peak swing, both signs
* The peak is the coefficient selection's worst v1 peak, rounded up to the millivolt, and a test
* holds it to that figure.
set peak = 0.230
set fractions = ( 0 -0.25 0.25 -0.5 0.5 -0.75 0.75 -1 1 )
set ext = .txt
set curve = 1
set k = 1
foreach phase $phases
  alter vsel1 dc = $sel1[$k]
  alter vsel2 dc = $sel2[$k]
  alter vseld dc = $seld[$k]
  alter vselr dc = 0
  set rphase = 1000
  set r1mphase = 1000
  set r100kphase = 1000
  foreach fraction $fractions
  let vs = $fraction * $peak
  set state = $&vs
  alter vstate dc = $state

  * operating point
  * Every OTA device saturated, output common mode at VCM, and CMC - VBN inside 20 mV, since that
  * is the output common-mode error which the clocked CMFB leaves. The OTA's devices are renumbered
  * once it is extracted, so each one's drain-source voltage is read from its nodes and held
  * against the saturation voltage of its replica in the bias, which runs at the same current
  * density. The input pair has none and is held against the tail unit's, which is larger.
  op
  let ocm = (v(outp)+v(outm))/2 - v(vcm)
  let cmerr = v(cmc) - v(vbn)
  let worst = 1
  let m = v(vdd) - v(xota.tail) - @n.xbias.xm1$pvdss
  let worst = min(worst, m)
  let m = v(xota.tail) - max(v(xota.foldp), v(xota.foldm)) - @n.xbias.xm1$pvdss
  let worst = min(worst, m)
  let m = v(vdd) - max(v(xota.srcp), v(xota.srcm)) - @n.xbias.xm1$pvdss
  let worst = min(worst, m)
  let m = min(v(xota.srcp) - v(outp), v(xota.srcm) - v(outm)) - @n.xbias.xmpca$pvdss
  let worst = min(worst, m)
  let m = min(v(outp) - v(xota.foldp), v(outm) - v(xota.foldm)) - @n.xbias.xmnca$nvdss
  let worst = min(worst, m)
  let m = min(v(xota.foldp), v(xota.foldm)) - @n.xbias.xmnpc$nvdss
  let worst = min(worst, m)
  echo op_$phase at $state V: output_cm_error_v = $&ocm cmc_minus_vbn_v = $&cmerr vcmi_v = $&v(vcmi) worst_vds_margin_v = $&worst
  if abs(ocm) > 0.02 or abs(cmerr) > 0.02 or worst < 0
    echo op_$phase at $state V: out of range
    let ok = 0
  end

  * supply to differential output
  * A perfectly symmetric circuit returns zero, so the floor is 300 dB.
  ac dec 20 1 2meg
  let rej = -db(abs(v(outp)-v(outm))/abs(v(vdd)) + 1e-15)
  meas ac rmin min rej from=1 to=1meg
  meas ac r1m find rej at=1meg
  meas ac r100k find rej at=100k
  * each curve kept for the datasheet
  wrdata psrr$curve$ext rej
  echo rejection curve psrr$curve$ext is $phase at $state V
  let next = $curve + 1
  set curve = $&next
  if rmin < $rphase
    set rphase = $&rmin
  end
  if r1m < $r1mphase
    set r1mphase = $&r1m
  end
  if r100k < $r100kphase
    set r100kphase = $&r100k
  end
  end
  set r_$phase = $rphase
  set r1m_$phase = $r1mphase
  set r100k_$phase = $r100kphase

  let kk = $k + 1
  set k = $&kk
end

* worst phase, figures only from a valid operating point
let rworst = min($r_phi1, $r_phi2)
let r1mworst = min($r1m_phi1, $r1m_phi2)
if ok
  echo psrr_db = $&rworst
  echo psrr_1mhz_db = $&r1mworst
  echo psrr_phi1_db = $r_phi1
  echo psrr_phi2_db = $r_phi2
  echo psrr_100khz_phi1_db = $r100k_phi1
  echo psrr_100khz_phi2_db = $r100k_phi2
  echo psrr_1mhz_phi1_db = $r1m_phi1
  echo psrr_1mhz_phi2_db = $r1m_phi2
else
  echo operating point check failed, no figures
end
.endc
.end
