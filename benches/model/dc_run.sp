Yarrin modulator on transistors: +0.15 V DC from the integrators' release, for the model's agreement
* The command bench puts the corner's models, the cells and the top level ahead of this deck.

.param period=195.3125n vin=0.15
.param ten=0.5u
* EN rises on the same edge as in the model's bench. The integrators are released at about 30.3
* periods (2 edges to synchronise, 26 held in reset), and the record runs two periods past the
* 104th edge after the release.
.param tstop={ten + 134*period}

* Sequencer as RTL in Icarus, behind bridges that switch like a cell output
.model seqrtl d_cosim simulation="ivlng" sim_args=["seq.vvp"]
* One threshold: a band between two would pass X, and Verilog counts 0 to X and X to 1 as two
* rising edges. With a 20 ps delay the run stopped with a time step too small at a CLK edge at
* ss_cold once the leaves were extracted, and with 200 ps it stopped at ff_hot, 10.3 us in, once
* their fingers were merged; 300 ps, a slow cell's delay, runs through.
.model seqin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=300p fall_delay=300p)
.model seqout dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.subckt yarrin_sequencer clk en bias_en int_reset valid VDD VSS
ain [clk en] [clk_d en_d] seqin
aseq [clk_d en_d] [bias_d reset_d valid_d] seqrtl
aout [bias_d reset_d valid_d] [bias_a reset_a valid_a] seqout
* output resistance of a small cell
Rb bias_a bias_en 2k
Rr reset_a int_reset 2k
Rv valid_a valid 2k
.ends

* Supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
Ccm vcm 0 10n
Vrp refp_s 0 {vdd/2 + vref/2}
Rrp refp_s refp 100
Crp refp 0 10n
Vrn refn_s 0 {vdd/2 - vref/2}
Rrn refn_s refn 100
Crn refn 0 10n

* Bridge output: +0.15 V differential through 1 kohm each side
Vip inp_s 0 {vdd/2 + vin/2}
Rip inp_s inp 1k
Vin inn_s 0 {vdd/2 - vin/2}
Rin inn_s inn 1k

* Clock and enable drivers
Vclk clk_s 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})
Ren en_s en 50

XDUT vdd 0 inp inn refp refn vcm clk en dout valid yarrin
Cdout dout 0 50f
Cvalid valid 0 50f

* Settings as in the modulator bench, whose deck says why. The comparator's summing nodes have no
* DC path of their own, so a 1 Tohm shunt on every node lets the operating point solve.
.option rshunt=1e12 reltol=2e-3 klu
.csparam per={period}
.csparam tend={tstop}
.csparam twin0={ten + 20*period}
.csparam vhalf={vdd/2}
.tran 1n {tstop} 0 5n
.control
* ngspice drops trtol to 1 for the whole circuit when it holds XSPICE devices, which nearly doubles
* the run. The bridges and the sequencer need no tighter steps than the transistors.
set xtrtol=10
save v(clk) v(dout) v(xdut.done) v(xdut.rst) v(xdut.v1p) v(xdut.v1m)
* Decision windows. At 2e-3 the StrongARM's regeneration from an input of a few millivolts is
* lost, and both sides end level (3 of 200 cycles at tt, 4 at ff_hot); 1e-4 decides them, and on
* the comparator bench 2e-4 was the loosest that decided +-0.1 mV right. From the 20th cycle,
* before the integrators are released, each window runs at 1e-4 from 0.5 ns before the fall of
* CLK, which ends phase 1 and fires LAT, until DONE rises, or for 12 ns if it does not; the rest
* of each cycle runs at 2e-3. A stop condition that has fired is deleted before the run resumes.
* DONE already high at a window's start (it should have fallen early in phase 1) would end the
* window at once, so such a window runs its whole 12 ns, and the bench counts them.
let tw = floor(twin0/per)*per + 3*per/4 - 0.5n
let half = vhalf
let windows = 0
let held_windows = 0
stop when time = $&tw
run
while tw < tend
  option reltol=1e-4
  delete all
  let tw2 = tw + 12n
  stop when time = $&tw2
  let done_now = v(xdut.done)[length(v(xdut.done)) - 1]
  let windows = windows + 1
  if done_now > half
    let held_windows = held_windows + 1
  else
    stop when v(xdut.done) > $&half
  end
  resume
  let now = time[length(time) - 1]
  if now > tw2 + 1n
    echo "error: the transient ran past the decision window that ends at $&tw2 s"
    break
  end
  option reltol=2e-3
  delete all
  let tw = tw + per
  if tw < tend
    stop when time = $&tw
  end
  resume
  let now = time[length(time) - 1]
  if tw < tend and now > tw + 1n
    echo "error: the transient ran past the decision window that starts at $&tw s"
    break
  end
end
let v1 = v(xdut.v1p) - v(xdut.v1m)
wrdata dc_run.txt v(clk) v(dout) v(xdut.rst) v1 v(xdut.done)
echo "decision_windows = $&windows"
echo "windows_opened_with_done_high = $&held_windows"
echo "simulated = 1"
.endc
.end
