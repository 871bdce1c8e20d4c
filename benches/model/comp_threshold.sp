Comparator threshold: a staircase of inputs up and down, for offset and hysteresis
* The command bench puts the corner's models and the cells ahead of this deck.

.param period=195.3125n
.param tramp=50n
.param tclk=100n
.param tin={tclk - period/4}
.param steps=12
.param cycles={2*steps + 3}
.param tstop={tclk + cycles*period + 30n}
.param step=5u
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

* Clock and bias enable
* The receivers and line drivers of yarrin_buf are left out: the clock generator takes the clock
* and the bias enable straight from the drivers, and the bit's load is the DOUT driver's gate.
Vclk clk_s 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_s clki 50
Vben ben_s 0 pwl(0 0 {tramp} {vdd})
Rben ben_s ben 2k

* Staircase
* From the third cycle the differential input climbs by twice the step a cycle (10 uV for 5 uV),
* from -steps x step to +steps x step, and comes back. It changes in the middle of phi2, while the summing array sits on VCM.
Bstair stair 0 V={step}*({steps}/2 - abs({steps} - max(0, min(2*{steps}, floor((time - {tin})/{period}) - 2))))

* Integrator outputs
* Each follows the staircase about VCM behind the first OTA's closed-loop output resistance and the
* OTA's own 0.4 pF load.
Bv1p v1p_s 0 v = {vdd/2}*v(ramp) + v(stair)
Bv1m v1m_s 0 v = {vdd/2}*v(ramp) - v(stair)
Bv2p v2p_s 0 v = {vdd/2}*v(ramp) + v(stair)
Bv2m v2m_s 0 v = {vdd/2}*v(ramp) - v(stair)
XR1P v1p_s v1p 0 rsil w=1u l=214u
XR1M v1m_s v1m 0 rsil w=1u l=214u
XR2P v2p_s v2p 0 rsil w=1u l=214u
XR2M v2m_s v2m 0 rsil w=1u l=214u
XC1P v1p 0 cap_cmim w=16.3u l=16.3u
XC1M v1m 0 cap_cmim w=16.3u l=16.3u
XC2P v2p 0 cap_cmim w=16.3u l=16.3u
XC2M v2m 0 cap_cmim w=16.3u l=16.3u

* Blocks under test
XCLK vdd 0 clki ben p1 p1b p1d p1db p2 p2b p2d p2db lat yarrin_clkgen
XCOMP vdd 0 v1p v1m v2p v2m vcm p2 p2b lat bit decp decm done yarrin_comp
XDAC vdd 0 decp decm done p2d dp dpb dn dnb yarrin_dac
XWBIT bit 0 cparasitic c=10f

* Phase and reference line loads
* The integrators' switch gates load these lines in the macro. They set edge rates, not the
* threshold, so wire-sized capacitors stand in for them to keep the run short.
XWP1 p1 0 cparasitic c=200f
XWP1B p1b 0 cparasitic c=200f
XWP1D p1d 0 cparasitic c=300f
XWP1DB p1db 0 cparasitic c=300f
XWP2 p2 0 cparasitic c=200f
XWP2B p2b 0 cparasitic c=200f
XWDP dp 0 cparasitic c=100f
XWDPB dpb 0 cparasitic c=100f
XWDN dn 0 cparasitic c=100f
XWDNB dnb 0 cparasitic c=100f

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
save v(clki) v(bit) v(stair)
run
wrdata threshold.txt v(clki) v(bit) v(stair)
echo staircase recorded
.endc
.end
