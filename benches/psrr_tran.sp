First integrator supply rejection in transient: fixed alternating DAC pattern, supply tone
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
.param trel={12*period + period/2}
* 100 cycles after the release: two periods of the 100 kHz tone, ten of the 1 MHz one
.param tstop={trel + 101*period}
.param tone=0 ftone=100k
* share of the tone on the analog blocks and on the clock, DAC and line drivers
.param analog=1 drivers=1

* Supplies with the tone in series, from the release on
* The two share one source and differ only in the tone, so that its path can be told apart.
Vdd vdd_dc 0 pwl(0 0 {tramp} {vdd})
Vtone vdd vdd_dc sin(0 {tone*analog} {ftone} {trel})
Vtoned vddd vdd_dc sin(0 {tone*drivers} {ftone} {trel})
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
Ccm vcm 0 10n
Vrp refp_s 0 {vdd/2 + vref/2}
Rrp refp_s refp 100
Crp refp 0 10n
Vrn refn_s 0 {vdd/2 - vref/2}
Rrn refn_s refn 100
Crn refn 0 10n

* Inputs at VCM through the bridge's 1 kohm
Vin in_s 0 {vdd/2}
Rip in_s inp 1k
Rin in_s inn 1k

* Clock, bias enable and reset into the macro's receivers and line drivers
* The drivers swing to the quiet supply, as the host's would.
Vclk clk_s 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_s clk 50
Vben ben_s 0 pwl(0 0 {tramp} {vdd})
Rben ben_s beni 50
Vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel + 0.5n} 0)
Rrst rst_s rsti 50
Ven en 0 0
Vvalid validi 0 0
XBUF vddd 0 clk en clki eni beni ben benb rsti rst rstb dout dout_pad validi valid yarrin_buf
Cdout dout_pad 0 50f
Cvalid valid 0 50f

* Decision pattern +1 -1 +1 ..., changing in the middle of phi1
Vq q_s 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period - 0.5n} {2*period})
Rq q_s q 50
Vqb qb_s 0 pulse({vdd} 0 {period/2} 0.5n 0.5n {period - 0.5n} {2*period})
Rqb qb_s qb 50
Vdone done_s 0 pwl(0 0 {tramp} {vdd})
Rdone done_s done 50

XBIAS vdd 0 ben benb vbp vbpc vbnc vbn vcmi yarrin_bias
XCLK vddd 0 clki ben p1 p1b p1d p1db p2 p2b p2d p2db lat yarrin_clkgen
XDAC vddd 0 q qb done p2d dp dpb dn dnb yarrin_dac
XINT1 vdd 0 inp inn refp refn vcm vcmi vbp vbpc vbnc vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v1p v1m yarrin_int1
XINT2 vdd 0 inp inn v1p v1m refp refn vcm vcmi vbp vbpc vbnc vbn p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v2p v2m yarrin_int2
XCOMP vdd 0 v1p v1m v2p v2m vcm p2 p2b lat dout decp decm decided yarrin_comp

* The tone's few microvolts are read as a difference of two runs, so the tolerance is tight and
* the step is held to 1 ns.
.option rshunt=1e12 reltol=1e-4
.tran 0.5n {tstop} 0 1n
.control
save v(p2) v(v1p) v(v1m) v(rst)
set names = ( quiet tone100k tone1meg )
set amplitudes = ( 0 50m 50m )
set tones = ( 100k 100k 1meg )
* a variable name would swallow the dot of the file name
set suffix = .txt
set k = 1
foreach name $names
  alterparam tone = $amplitudes[$k]
  alterparam ftone = $tones[$k]
  reset
  run
  let v1 = v(v1p) - v(v1m)
  wrdata psrr_$name$suffix v(p2) v1 v(rst)
  destroy
  let kk = $k + 1
  set k = $&kk
end
echo "simulated = 1"
.endc
.end
