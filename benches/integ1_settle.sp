First integrator settling: worst-case step in phi2, loaded by the second integrator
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

.param period=195.3125n
* release in phi1 of the cycle whose phi2 is timed
.param tramp=50n
.param trel={24*period + period/2}
.param tstop={trel + period}

* The supply and every control ramp up from zero, since at ss_cold no operating point with the
* bias and clocks already running could be found. The bias then starts as it does in the macro.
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

* Negative full scale against a +1 decision: the largest step, g1 (u - y)
Vip inp_s 0 {vdd/2 - vref/2}
Rip inp_s inp 1k
Vin inn_s 0 {vdd/2 + vref/2}
Rin inn_s inn 1k

* Clock, bias enable and reset from 50 ohm drivers
Vclk clk_s 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_s clki 50
Vben ben_s 0 pwl(0 0 {tramp} {vdd})
Rben ben_s ben 50
Vbenb benb_s 0 0
Rbenb benb_s benb 50
Vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel + 0.5n} 0)
Rrst rst_s rst 50
Vrstb rstb_s 0 pwl(0 0 {trel} 0 {trel + 0.5n} {vdd})
Rrstb rstb_s rstb 50

* Decision held at +1, as the comparator would give it
Vq q_s 0 pwl(0 0 {tramp} {vdd})
Rq q_s q 50
Vqb qb_s 0 0
Rqb qb_s qb 50
Vdone done_s 0 pwl(0 0 {tramp} {vdd})
Rdone done_s done 50

XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
XCLK vdd 0 clki ben p1 p1b p1d p1db p2 p2b p2d p2db lat yarrin_clkgen
XDAC vdd 0 q qb done p2d dp dpb dn dnb yarrin_dac
XINT1 vdd 0 inp inn refp refn vcm vcmi vbp vbpc vbnc vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v1p v1m yarrin_int1
XINT2 vdd 0 inp inn v1p v1m refp refn vcm vcmi vbp vbpc vbnc vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v2p v2m yarrin_int2
XCOMP vdd 0 v1p v1m v2p v2m vcm p2 p2b lat dout decp decm decided yarrin_comp

* The summing nodes have no DC path of their own, so a 1 Tohm shunt on every node lets the
* operating point solve.
.option rshunt=1e12
* A 1 ns step limit reads 72.22 ns at ss_hot against 72.24 ns with 0.1 ns, in half the time.
.tran 0.1n {tstop} 0 1n
.control
save v(p2) v(v1p) v(v1m) v(rst)
run
let v1 = v(v1p) - v(v1m)
wrdata settle.txt v(p2) v1 v(rst)
echo "simulated = 1"
.endc
.end
