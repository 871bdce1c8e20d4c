Sampling switch of the first integrator: time constant with the 1 kohm source, 0.24 to 0.84 V
.include ../spice/yarrin_int1_sc.spice

.param level=0.24

Vdd vdd 0 {vdd}
Vcmi vcmi 0 0.3
Vcm vcm 0 {vdd/2}
Vrp refp 0 {vdd/2 + vref/2}
Vrn refn 0 {vdd/2 - vref/2}

* phi1 with the delayed phase held on, everything else off
Von on 0 {vdd}
Voff off 0 0

* 10 mV step through the bridge's 1 kohm
Vs src 0 pwl(0 {level - 5m} 10n {level - 5m} 10.05n {level + 5m})
Rs src inp 1k
Rn vcm inn 1k

XDUT vdd 0 inp inn refp refn vcmi vcmi vcmi vcm vcm on off on off off on off on off on off on yarrin_int1_sc

.tran 0.01n 60n
.control
* The time constant is read at the port: the charge that the step drives through the 1 kohm
* reaches 63% of its final value when the bottom plate does, for a single pole. Reading the
* bottom plate itself needs a net that keeps its name only while the drawn cell matches its
* schematic.
* A run that cannot be read prints no tau_ns, so the row fails: a crossing that was never found,
* or a step that charges less than 80% of Cs1 (7 units of 214 fF, 1.5 pF, 10 mV: 12 fC), as an
* open switch would, since only the fast parasitic at the input would then settle.
let worst = 0
let failed = 0
foreach lvl 0.24 0.34 0.44 0.54 0.64 0.74 0.84
  alterparam level = $lvl
  reset
  run
  let q = integ((v(src) - v(inp))/1k)
  meas tran q0 find q at=10n
  meas tran q1 find q at=60n
  let charge = (q1 - q0)*1e15
  echo "charge_fc_at_$lvl = $&charge"
  let target = q0 + 0.632*(q1 - q0)
  let t63 = 0
  meas tran t63 when q=$&target rise=1 from=10n
  let tau = (t63 - 10.025n)*1e9
  if charge < 12
    echo "switch: the step charged $&charge fC at $lvl V, less than 80% of Cs1"
    let failed = 1
  end
  if t63 < 10.025n
    echo "switch: no 63% crossing at $lvl V"
    let failed = 1
  end
  echo "tau_at_$lvl = $&tau"
  if tau > worst
    let worst = tau
  end
  destroy
end
if failed = 0
  echo "tau_ns = $&worst"
end
.endc
.end
