First integrator frozen in phi2: OTA1 gain, loop crossover, feedback factor, noise and slew
* The command bench puts the corner's models and the cells ahead of this deck.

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

* phase 2 with the DAC on REFP, which the transient turns over to REFN
Vlow low 0 0
Bhigh high 0 V=v(vdd)
Vdps dps 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vdns dns 0 pwl(0 0 100.4n 0 100.6n {vdd})
Bdpb dpbs 0 V=v(vdd)-v(dps)
Bdnb dnbs 0 V=v(vdd)-v(dns)
Rp1 low p1 50
Rp1d low p1d 50
Rp1b high p1b 50
Rp1db high p1db 50
Rp2 high p2 50
Rp2b low p2b 50
Rdp dps dp 50
Rdpb dpbs dpb 50
Rdn dns dn 50
Rdnb dnbs dnb 50
Rrst low rst 50
Rrstb high rstb 50
Bben ben 0 V=v(vdd)
Vbenb benb 0 0

* bias, shared by both OTAs as in the macro
XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
XOTAX vdd 0 vcmi vcmi ox1 ox2 vbn vbp vbpc vbnc vbn yarrin_ota

* first integrator, with a voltage injection at each OTA input
XSC vdd 0 inp inn refp refn vcmi vgp vgm outp outm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int1_sc
XOTA vdd 0 ginp ginm outp outm cmc vbp vbpc vbnc vbn yarrin_ota
XCMFB vdd 0 outp outm cmc vcm vbn p1 p1b p2 p2b yarrin_cmfb
Vtp vgp ginp dc 0 ac 0
Itp 0 ginp dc 0 ac 0
Vtm vgm ginm dc 0 ac 0
Itm 0 ginm dc 0 ac 0

* next stages: the second integrator's switches and the comparator's summing array
XLOAD vdd 0 inp inn outp outm refp refn vcmi vg2 vg2 vcm vcm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int2_sc
Rvg2 vg2 vcmi 1k
Vlat lat 0 0
XCOMP vdd 0 outp outm vcm vcm vcm p2 p2b lat cbit cdecp cdecm cdone yarrin_comp

* bench-only DC paths, open from 1 Hz up, as on the loop-gain bench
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
* operating point, held to the loop bench's checks: output common mode at VCM, CMC - VBN inside
* 20 mV, and every OTA device saturated against the bias replica at its current density
set pvdss = ".nsg13_lv_pmos[vdss]"
set nvdss = ".nsg13_lv_nmos[vdss]"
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
echo op: output_cm_error_v $&ocm cmc_minus_vbn_v $&cmerr worst_vds_margin_v $&worst
if abs(ocm) > 0.02 or abs(cmerr) > 0.02 or worst < 0
  echo operating point out of range
  quit 1
end

* differential loop gain by voltage then current injection (Middlebrook), and the OTA's own gain
set tvname = .tv
alter vtp acmag = 0.5
alter vtm acmag = 0.5
alter vtm acphase = 180
ac dec 20 1 3g
let tv = -(v(vgp)-v(vgm))/(v(ginp)-v(ginm))
let adb = db((v(outp)-v(outm))/(v(ginp)-v(ginm)))
meas ac gain_db find adb at=100
meas ac gain_1mhz_db find adb at=1e6
set gain_text = $&gain_db
set gain_1mhz_text = $&gain_1mhz_db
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
alter itp acmag = 0
alter itm acmag = 0
* The feedback factor is the loop gain over the OTA's gain. The voltage injection alone leaves out
* the input pair's gate capacitance (0.775 against 0.540 at tt), and below 100 kHz the bench's DC
* paths pull the current injection down, so the ratio is read at 1 MHz, where it is flat.
meas ac loop_1mhz_db find tdb at=1e6
let beta = 10^((loop_1mhz_db - $gain_1mhz_text)/20)
meas ac ugf when tdb=0 fall=1 from=1e3
meas ac phu find tph at=ugf
meas ac ph1k find tph at=1e3
let pm = 180 + phu - 360*floor((ph1k+180)/360)
let ugf_mhz = ugf/1e6
echo dc_gain_db = $gain_text
echo beta = $&beta
echo loop_ugf_mhz = $&ugf_mhz
echo phase_margin_deg = $&pm

* output noise, each device apart
alter vtp acmag = 1
noise v(outp,outm) vtp dec 10 1 10g 1
* the densities are the plot ahead of the integrated noise, which is the current one
setplot previous
set filetype = ascii
write noise.raw

* full DAC reversal at 100 ns: the largest step of the output in phase 2
* The 1 TH of the DC paths over the first time steps of a transient stopped it at ss_hot with a
* time step too small, so they are shorted here: 1 Gohm across each Cf1 is still 6 ms of time
* constant, far beyond the 250 ns of the run.
alter vtp acmag = 0
alter ldcp = 1n
alter ldcm = 1n
alter lservo = 1n
tran 0.05n 250n 90n
let vod = v(outp) - v(outm)
wrdata step.txt vod
echo step recorded
.endc
.end
