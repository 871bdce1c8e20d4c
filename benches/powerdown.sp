Yarrin power-down: sequencer on the kit's cells, clock stopped low in one copy and high in the other
.include ../spice/yarrin.spice
.include ../spice/yarrin_bias.spice
.include ../spice/yarrin_ota.spice
.include ../spice/yarrin_cmfb.spice
.include ../spice/yarrin_int1_sc.spice
.include ../spice/yarrin_int2_sc.spice
.include ../spice/yarrin_comp.spice
.include ../spice/yarrin_dac.spice
.include ../spice/yarrin_clkgen.spice
.include ../spice/yarrin_buf.spice
.include ../build/rtl/yarrin_sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=195.3125n
.param tramp=100n ten=0.2u toff=2u tstop=4u
.param ncycles={floor(toff/period + 0.5) + 4}

* Supplies: one a copy, so each current is seen alone
* Both ramp up from zero with EN low, as at power-on. Started at the full supply, the operating
* point of the two copies failed every gmin and source step. With the leaves' merged netlists a
* 50 ns ramp stopped the run at ss_cold with a time step too small 42 ns in, and 100 ns runs
* through with the same current (7.79 nA).
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddb vddb 0 pwl(0 0 {tramp} {vdd})

* References and inputs, shared
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
Ccm vcm 0 10n
Vrp refp_s 0 {vdd/2 + vref/2}
Rrp refp_s refp 100
Crp refp 0 10n
Vrn refn_s 0 {vdd/2 - vref/2}
Rrn refn_s refn 100
Crn refn 0 10n
Vip inp_s 0 {vdd/2}
Ripa inp_s inpa 1k
Ripb inp_s inpb 1k
Vin inn_s 0 {vdd/2}
Rina inn_s inna 1k
Rinb inn_s innb 1k

* Enable: up, then down with the clock running
* EN rises in 1 ns. With a 0.5 ns edge ngspice stopped at ss_cold with a time step too small just
* after the edge, or crawled for over 20 minutes without it.
Ven en_s 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd} {toff} {vdd} {toff + 0.5n} 0)
Rena en_s ena 50
Renb en_s enb 50

* Clocks: copy A stops low, copy B stops high, about four cycles after EN falls
Vclka clka_s 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period} {ncycles})
Vclkb clkb_s 0 pulse({vdd} 0 {3*period/4} 0.5n 0.5n {period/2 - 0.5n} {period} {ncycles})
Rclka clka_s clka 50
Rclkb clkb_s clkb 50

XA vdda 0 inpa inna refp refn vcm clka ena douta valida yarrin
XB vddb 0 inpb innb refp refn vcm clkb enb doutb validb yarrin
Cda douta 0 50f
Cva valida 0 50f
Cdb doutb 0 50f
Cvb validb 0 50f

* 1e-3 of relative tolerance cuts the run to a third. At tt and ff_hot it read the same current as
* 1e-4 to within 0.1 nA (22.615 against 22.615 nA, 1.2074 against 1.2073 uA).
* The two copies and the cells give the default sparse solver so much fill-in that it spent two
* thirds of the run factoring; KLU takes the run at ss_cold from 724 s to 333 s for the same current.
* A 5 ns step limit stopped the run in the supply ramp with a time step too small.
.option reltol=1e-3 klu
.tran 1n {tstop}

.control
save i(vdda) i(vddb)
run

* Both copies must have woken, bias and clocks running, before EN fell: a macro that never
* started would rest at its leakage too. The windows follow toff = 2 us and tstop = 4 us.
meas tran on_a avg i(vdda) from=1.7u to=2u
meas tran on_b avg i(vddb) from=1.7u to=2u
meas tran idd_low avg i(vdda) from=3.5u to=4u
meas tran idd_high avg i(vddb) from=3.5u to=4u
let on_ua = min(-on_a, -on_b)*1e6
let low_ua = -idd_low*1e6
let high_ua = -idd_high*1e6
let worst_ua = max(low_ua, high_ua)
echo awake_ua = $&on_ua
if on_ua > 100
  echo idd_low_ua = $&low_ua
  echo idd_high_ua = $&high_ua
  echo idd_ua = $&worst_ua
else
  echo the macro never woke, no figure
end
.endc
.end
