Comparator window: clock generator, comparator and DAC deciding +-0.1 mV
.include ../spice/yarrin_buf.spice
.include ../spice/yarrin_clkgen.spice
.include ../spice/yarrin_comp.spice
.include ../spice/yarrin_dac.spice
.include ../spice/yarrin_int1_sc.spice
.include ../spice/yarrin_int2_sc.spice
.include ../spice/yarrin_cmfb.spice

.param period=195.3125n
.param tramp=50n
.param tclk=100n
.param tin={tclk - period/4}
.param cycles=18
.param tstop={tclk + cycles*period + 30n}
.param step=0.05m
.param tfall={tclk + period/2}
.param pacing=8n
.csparam vdd={vdd} period={period} tclk={tclk} pacing={pacing}

* Supplies and references
* Everything ramps up with the supply, so the operating point starts with every node at ground.
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vramp ramp 0 pwl(0 0 {tramp} 1)
Vcm vcm_s 0 pwl(0 0 {tramp} {vdd/2})
Rcm vcm_s vcm 100
Ccm vcm 0 10n
Vrp refp_s 0 pwl(0 0 {tramp} {vdd/2 + vref/2})
Rrp refp_s refp 100
Crp refp 0 10n
Vrn refn_s 0 pwl(0 0 {tramp} {vdd/2 - vref/2})
Rrn refn_s refn 100
Crn refn 0 10n
Vcmi vcmi_s 0 pwl(0 0 {tramp} 0.3)
Rcmi vcmi_s vcmi 100
Ccmi vcmi 0 10n

* Clock and bias enable
Vclk clk_s 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_s clk 50
Vben ben_s 0 pwl(0 0 {tramp} {vdd})
Rben ben_s beni 2k
Ven en_s 0 0
Ren en_s en 50
Vrst rst_s 0 0
Rrst rst_s rsti 2k
Vval val_s 0 0
Rval val_s validi 2k

* Decision sequence
* Two settling cycles, then each sign follows both signs at least once. The sign changes in the
* middle of phi2, while the summing array sits on VCM.
Vseq seq 0 pwl(0 1
+ {tin + 1*period} 1 {tin + 1*period + 1n} -1
+ {tin + 2*period} -1 {tin + 2*period + 1n} 1
+ {tin + 4*period} 1 {tin + 4*period + 1n} -1
+ {tin + 6*period} -1 {tin + 6*period + 1n} 1
+ {tin + 7*period} 1 {tin + 7*period + 1n} -1
+ {tin + 8*period} -1 {tin + 8*period + 1n} 1
+ {tin + 10*period} 1 {tin + 10*period + 1n} -1
+ {tin + 11*period} -1 {tin + 11*period + 1n} 1
+ {tin + 12*period} 1 {tin + 12*period + 1n} -1
+ {tin + 15*period} -1 {tin + 15*period + 1n} 1
+ {tin + 17*period} 1 {tin + 17*period + 1n} -1)

* Integrator outputs
* Each is held at VCM +-0.05 mV behind the first OTA's closed-loop output resistance and the
* OTA's own 0.4 pF load.
Bv1p v1p_s 0 v = {vdd/2}*v(ramp) + {step}*v(seq)
Bv1m v1m_s 0 v = {vdd/2}*v(ramp) - {step}*v(seq)
Bv2p v2p_s 0 v = {vdd/2}*v(ramp) + {step}*v(seq)
Bv2m v2m_s 0 v = {vdd/2}*v(ramp) - {step}*v(seq)
XR1P v1p_s v1p 0 rsil w=1u l=214u
XR1M v1m_s v1m 0 rsil w=1u l=214u
XR2P v2p_s v2p 0 rsil w=1u l=214u
XR2M v2m_s v2m 0 rsil w=1u l=214u
XC1P v1p 0 cap_cmim w=16.3u l=16.3u
XC1M v1m 0 cap_cmim w=16.3u l=16.3u
XC2P v2p 0 cap_cmim w=16.3u l=16.3u
XC2M v2m 0 cap_cmim w=16.3u l=16.3u

* Blocks under test
XBUF vdd 0 clk en clki eni beni ben benb rsti rst rstb bit dout validi valid yarrin_buf
XCLK vdd 0 clki ben p1 p1b p1d p1db p2 p2b p2d p2db lat yarrin_clkgen
XCOMP vdd 0 v1p v1m v2p v2m vcm p2 p2b lat bit decp decm done yarrin_comp
XDAC vdd 0 decp decm done p2d dp dpb dn dnb yarrin_dac
Cdout dout 0 50f

* Phase and reference line loads of the macro
* The integrators' switch networks and common-mode feedback load the lines with their own gates.
* Their signal nodes sit on fixed levels, except that the second integrator samples v1 as it
* does in the macro.
XSC1 vdd 0 vcm vcm refp refn vcmi vcmi vcmi vcm vcm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int1_sc
XSC2 vdd 0 vcm vcm v1p v1m refp refn vcmi vcmi vcmi vcm vcm p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb yarrin_int2_sc
Vbn vbn 0 pwl(0 0 {tramp} 0.4)
Vcmc cmc_s 0 pwl(0 0 {tramp} 0.4)
Rcmc1 cmc_s cmc1 100
Rcmc2 cmc_s cmc2 100
XCMFB1 vdd 0 vcm vcm cmc1 vcm vbn p1 p1b p2 p2b yarrin_cmfb
XCMFB2 vdd 0 vcm vcm cmc2 vcm vbn p1 p1b p2 p2b yarrin_cmfb
XWP1 p1 0 cparasitic c=60f
XWP1B p1b 0 cparasitic c=60f
XWP1D p1d 0 cparasitic c=60f
XWP1DB p1db 0 cparasitic c=60f
XWP2 p2 0 cparasitic c=60f
XWP2B p2b 0 cparasitic c=60f
XWDP dp 0 cparasitic c=40f
XWDPB dpb 0 cparasitic c=40f
XWDN dn 0 cparasitic c=40f
XWDNB dnb 0 cparasitic c=40f

* Step pacing while the latch regenerates
* Gear integration with long steps damps the growth of a balanced latch: with 2 ns steps in a
* quiet phi1, the StrongARM sat at mid-rail on 0.1 mV for 8 ns at ss_cold and then followed the
* next clock edge. This current into a dummy node forces steps of about 50 ps for
* the first 8 ns after every falling CLK edge, and every figure then agrees with a run at 20 ps
* steps within 0.03 ns. A decision that ends later is not trusted. The window follows the clock
* alone, because one that read LAT and DONE stopped the run with a time step too small.
Bpace pace 0 i = 1m*u({pacing} - time + {tfall} + {period}*floor((time - {tfall})/{period}))*sin(2*pi*0.7g*time)
Cpace pace 0 1p
Rpace pace 0 1k

* The summing nodes have no DC path of their own, so a 1 Tohm shunt on every node lets the
* operating point solve. The relative tolerance stays at 1e-4: at 1e-3, 4 of 16 decisions came
* out wrong at tt. Steps are held to 0.5 ns, since a 2 ns step onto a slow RC edge stopped a run
* at tt, 1.08 V and -40 C with a time step too small.
.option rshunt=1e12 reltol=1e-4
.tran 0.5n {tstop}
.control
save v(clk) v(lat) v(done) v(p1) v(p2) v(p2d) v(bit) v(dout)
run

* signs applied, 1 for positive, the first two settling
compose positive values 1 0 1 1 0 0 1 0 1 1 0 1 0 0 0 1 1 0
let half = vdd/2
let first = 2
let last = length(positive) - 1
let margin = 1
let hold = 1
let window = 1
let decision = 0
let wrong = 0
let missing = 0

let j = first
while j <= last
  let rise = tclk + j*period + 0.25n
  let fall = rise + period/2
  let next = rise + period
  let from = rise + 20n

  * edges of this decision, each after its own start
  let tlat = -1
  meas tran tlat when v(lat)=$&half rise=1 td=$&from
  let tdone = -1
  meas tran tdone when v(done)=$&half rise=1 td=$&tlat
  let tp1 = -1
  meas tran tp1 when v(p1)=$&half fall=1 td=$&from
  let tp2 = -1
  meas tran tp2 when v(p2)=$&half rise=1 td=$&tlat
  let tp2d = -1
  meas tran tp2d when v(p2d)=$&half rise=1 td=$&tlat
  let bitlevel = -10
  let probe = fall + 40n
  meas tran bitlevel find v(bit) at=$&probe
  let tdrop = -1
  meas tran tdrop when v(done)=$&half fall=1 td=$&tdone
  let tend = -1
  meas tran tend when v(p2d)=$&half fall=1 td=$&tp2d
  let bitend = -10
  meas tran bitend find v(bit) at=$&tend

  if tlat < 0 | tdone < 0 | tp1 < 0 | tp2 < 0 | tp2d < 0 | bitlevel < -5 | tdrop < 0 | tend < 0 | bitend < -5
    echo "cycle $&j: a measure failed"
    let missing = missing + 1
  else
    * DONE must rise after this LAT and hold, with the same bit, until P2D falls
    let kept = (bitlevel gt half) eq (bitend gt half)
    if tlat > fall + 20n | tdone > next | tdrop < tend | tp1 > next | tp2d > next | kept eq 0
      echo "cycle $&j: no steady decision of its own (LAT at $&tlat, DONE from $&tdone to $&tdrop, P2D falls at $&tend)"
      let missing = missing + 1
    else
      if tdone > fall + pacing
        echo "cycle $&j: DONE at $&tdone, after the paced window"
        let missing = missing + 1
      end
      let margin = min(margin, tp2d - tdone)
      let hold = min(hold, tp1 - tdone)
      let window = min(window, tp2 - tlat)
      let decision = max(decision, tdone - tlat)
      let high = bitlevel gt half
      if high ne positive[$&j]
        let wrong = wrong + 1
      end
    end
  end
  let j = j + 1
end

let count = last - first + 1
echo "decisions = $&count"
if missing > 0
  echo "margin withheld: $&missing of $&count cycles failed the checks above"
else
  let margin_ns = margin*1e9
  let hold_ns = hold*1e9
  let window_ns = window*1e9
  let decision_ns = decision*1e9
  echo "margin_ns = $&margin_ns"
  echo "wrong_decisions = $&wrong"
  echo "decision_ns = $&decision_ns"
  echo "window_ns = $&window_ns"
  echo "phi1_hold_ns = $&hold_ns"
end
.endc
.end
