OTA1 loop gain in the first integrator, phi1, phi2 and reset
.include ../spice/yarrin_bias.spice
.include ../spice/yarrin_ota.spice
.include ../spice/yarrin_cmfb.spice
.include ../spice/yarrin_int1_sc.spice
.include ../spice/yarrin_int2_sc.spice
.include ../spice/yarrin_comp.spice

* supply, references and input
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

* first integrator with its OTA and CMFB, opened at the OTA inputs and at CMC
XSC vdd 0 inp inn refp refn vcmi vgp vgm outp outm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int1_sc
XOTA vdd 0 ginp ginm outp outm gcmc vbp vbpc vbnc vbn yarrin_ota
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

* loop openings, voltage and current injection at each (Middlebrook)
* Each source runs from the return side to the OTA pin, so the current towards the return is -i(V).
Vtp vgp ginp dc 0 ac 0
Itp 0 ginp dc 0 ac 0
Vtm vgm ginm dc 0 ac 0
Itm 0 ginm dc 0 ac 0
Vtc cmc gcmc dc 0 ac 0
Itc 0 gcmc dc 0 ac 0

* bench-only DC paths, all acting below 1 Hz
* Each path is 1 Gohm in series with 1 TH, so it is over 1 Tohm from 1 Hz up while the operating point
* still converges (a plain 1 Tohm is lost against gmin). Each feedback capacitor gets such a path
* in series with the charge it holds in operation (output at VCM, summing node at VCMI), and CMC is
* servoed to put the output common mode at VCM. The servo's resistor is only 1 Mohm, because at
* ff_hot the gate leakage of the CMC sinks dropped 0.3 V across 1 Gohm and lost the operating point.
Bshp shp 0 V=v(outp)-v(vcm)+v(vcmi)
Rdcp shp shp1 1G
Ldcp shp1 vgm 1T
Bshm shm 0 V=v(outm)-v(vcm)+v(vcmi)
Rdcm shm shm1 1G
Ldcm shm1 vgp 1T
Bservo srv 0 V=v(vbn)+0.3*tanh(100*((v(outp)+v(outm))/2-v(vcm))/0.3)
Rservo srv srv1 1Meg
Lservo srv1 cmc 1T

.control
let ok = 1
* vector and device suffixes, since a variable name would swallow a dot
set tvname = .tv
set pvdss = ".nsg13_lv_pmos[vdss]"
set nvdss = ".nsg13_lv_nmos[vdss]"
set phases = ( phi1 phi2 reset_phi1 reset_phi2 )
set ext = .txt
set sel1 = ( 1 0 1 0 )
set sel2 = ( 0 1 0 1 )
set seld = ( 0 1 0 1 )
set selr = ( 0 0 1 1 )
set k = 1
foreach phase $phases
  alter vsel1 dc = $sel1[$k]
  alter vsel2 dc = $sel2[$k]
  alter vseld dc = $seld[$k]
  alter vselr dc = $selr[$k]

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
  echo op_$phase: output_cm_error_v = $&ocm cmc_minus_vbn_v = $&cmerr vcmi_v = $&v(vcmi) worst_vds_margin_v = $&worst
  if abs(ocm) > 0.02 or abs(cmerr) > 0.02 or worst < 0
    echo op_$phase: out of range
    let ok = 0
  end

  * differential loop, voltage then current injection
  alter vtp acmag = 0.5
  alter vtm acmag = 0.5
  alter vtm acphase = 180
  alter itp acmag = 0
  alter itm acmag = 0
  ac dec 20 1 3g
  let tv = -(v(vgp)-v(vgm))/(v(ginp)-v(ginm))
  let adb = db((v(outp)-v(outm))/(v(ginp)-v(ginm)))
  meas ac gain find adb at=100
  set g_$phase = $&gain
  set vplot = $curplot
  alter vtp acmag = 0
  alter vtm acmag = 0
  alter itp acmag = 0.5
  alter itm acmag = 0.5
  alter itm acphase = 180
  ac dec 20 1 3g
  let iy = i(vtm)-i(vtp)
  let ti = iy/(1-iy)
  let t = ($vplot$tvname*ti - 1)/($vplot$tvname + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  * each phase's loop gain kept for the datasheet
  wrdata loop_$phase$ext tdb tph
  alter itp acmag = 0
  alter itm acmag = 0
  * Only the reset phases, whose switches short the outputs, may have a differential loop gain
  * that never reaches 1; they report 180 degrees. Anywhere else that means a dead amplifier.
  if vecmax(tdb) < 0
    set pm_$phase = 180
    if $selr[$k] eq 0
      echo loop_$phase: differential loop gain never reaches 1
      let ok = 0
    end
  else
    meas ac fu when tdb=0 fall=1 from=1e3
    meas ac phu find tph at=fu
    meas ac ph1k find tph at=1e3
    let pmv = 180 + phu - 360*floor((ph1k+180)/360)
    set pm_$phase = $&pmv
    echo ugf_$phase = $&fu
  end

  * common-mode loop at CMC
  alter vtc acmag = 1
  alter itc acmag = 0
  ac dec 20 1 3g
  let tv = -v(cmc)/v(gcmc)
  set vplot = $curplot
  alter vtc acmag = 0
  alter itc acmag = 1
  ac dec 20 1 3g
  let iy = -i(vtc)
  let ti = iy/(1-iy)
  let tc = ($vplot$tvname*ti - 1)/($vplot$tvname + ti + 2)
  let tcdb = db(tc)
  let tcph = cph(tc)*180/pi
  alter itc acmag = 0
  * the common-mode loop must cross in every phase
  if vecmax(tcdb) < 0
    set cm_$phase = 180
    echo cm_loop_$phase: common-mode loop gain never reaches 1
    let ok = 0
  else
    meas ac fuc when tcdb=0 fall=1 from=1e3
    meas ac phc find tcph at=fuc
    meas ac phc1k find tcph at=1e3
    let cmv = 180 + phc - 360*floor((phc1k+180)/360)
    set cm_$phase = $&cmv
    echo cm_ugf_$phase = $&fuc
  end

  let kk = $k + 1
  set k = $&kk
end

* worst phase
* The reset phases short the outputs, so their gain is no OTA figure.
let gmin_db = min($g_phi1, $g_phi2)
let pmmin = min(min($pm_phi1, $pm_phi2), min($pm_reset_phi1, $pm_reset_phi2))
let cmpmmin = min(min($cm_phi1, $cm_phi2), min($cm_reset_phi1, $cm_reset_phi2))

* figures only from a valid operating point
if ok
  echo dc_gain_db = $&gmin_db
  echo phase_margin_deg = $&pmmin
  echo cm_phase_margin_deg = $&cmpmmin
  echo gain_phi1_db = $g_phi1
  echo gain_phi2_db = $g_phi2
  echo pm_phi1_deg = $pm_phi1
  echo pm_phi2_deg = $pm_phi2
  echo pm_reset_phi1_deg = $pm_reset_phi1
  echo pm_reset_phi2_deg = $pm_reset_phi2
  echo cm_pm_phi1_deg = $cm_phi1
  echo cm_pm_phi2_deg = $cm_phi2
  echo cm_pm_reset_phi1_deg = $cm_reset_phi1
  echo cm_pm_reset_phi2_deg = $cm_reset_phi2
else
  echo operating point check failed, no figures
end
.endc
.end
