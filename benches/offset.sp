Loop offset: first integrator drift under a fixed alternating DAC pattern, inputs shorted
.include ../spice/yarrin_int1.spice
.include ../spice/yarrin_int2.spice
.include ../spice/yarrin_bias.spice
.include ../spice/yarrin_ota.spice
.include ../spice/yarrin_cmfb.spice
.include ../spice/yarrin_int1_sc.spice
.include ../spice/yarrin_int2_sc.spice
.include ../spice/yarrin_comp.spice
.include ../spice/yarrin_dac.spice
.include ../spice/yarrin_clkgen.spice
.include ../spice/yarrin_buf.spice

.param period=195.3125n
.param tramp=50n
* release in phi1, once the bias has started, then 10 cycles of the pattern: 8 are timed after 2
* that settle. On the first mismatch sample at tt this read -0.196 mV, run alone, against -0.189 mV
* with 20 cycles (16 timed) in the CI run of commit c5585d8, in 70% of the cycles.
.param trel={12*period + period/2}
.param tstop={trel + 11*period}
.param first=1

* Supply and references
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
Ccm vcm 0 10n
Vrp refp_s 0 {vdd/2 + vref/2}
Rrp refp_s refp 100
Crp refp 0 10n
Vrn refn_s 0 {vdd/2 - vref/2}
Rrn refn_s refn 100
Crn refn 0 10n

* Inputs shorted at the bridge, 1 kohm each side
Vin in_s 0 {vdd/2}
Rip in_s inp 1k
Rin in_s inn 1k

* Clock, bias enable and reset from 50 ohm drivers into the macro's own receivers and line drivers
Vclk clk_s 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_s clk 50
Vben ben_s 0 pwl(0 0 {tramp} {vdd})
Rben ben_s beni 50
Vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel + 0.5n} 0)
Rrst rst_s rsti 50
Ven en 0 0
Vvalid validi 0 0
XBUF vdd 0 clk en clki eni beni ben benb rsti rst rstb dout dout_pad validi valid yarrin_buf
Cdout dout_pad 0 50f
Cvalid valid 0 50f

* Decision pattern, +1 -1 +1 ... from the first cycle after the release when first = 1
* It changes in the middle of phi1, well away from phi2d, and DONE stays high.
Vq q_s 0 pulse({vdd*(1 - first)/2} {vdd*(1 + first)/2} {period/2} 0.5n 0.5n {period - 0.5n} {2*period})
Rq q_s q 50
Vqb qb_s 0 pulse({vdd*(1 + first)/2} {vdd*(1 - first)/2} {period/2} 0.5n 0.5n {period - 0.5n} {2*period})
Rqb qb_s qb 50
Vdone done_s 0 pwl(0 0 {tramp} {vdd})
Rdone done_s done 50

XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
XCLK vdd 0 clki ben p1 p1b p1d p1db p2 p2b p2d p2db lat yarrin_clkgen
XDAC vdd 0 q qb done p2d dp dpb dn dnb yarrin_dac
XINT1 vdd 0 inp inn refp refn vcm vcmi vbp vbpc vbnc vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v1p v1m yarrin_int1
XINT2 vdd 0 inp inn v1p v1m refp refn vcm vcmi vbp vbpc vbnc vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v2p v2m yarrin_int2
XCOMP vdd 0 v1p v1m v2p v2m vcm p2 p2b lat dout decp decm decided yarrin_comp

* The summing nodes have no DC path of their own while their switches are open. A relative
* tolerance of 1e-3 and a 2 ns step limit read -0.626 mV on a mismatch sample that gave -0.627 mV
* at 1e-4 and 0.5 ns, in under half the time.
.option rshunt=1e12 reltol=1e-3
.tran 0.5n {tstop} 0 2n
.control
save v(p2) v(v1p) v(v1m) v(rst)
run
let v1 = v(v1p) - v(v1m)
wrdata offset_first_high.txt v(p2) v1 v(rst)
destroy
alterparam first = -1
reset
run
let v1 = v(v1p) - v(v1m)
wrdata offset_first_low.txt v(p2) v1 v(rst)
echo "simulated = 1"
.endc
.end
