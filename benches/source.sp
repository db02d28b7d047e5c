* Shared testbench parts: supply, PTAT reference, code pins and source.

* SUPPLY
* The ramp serves decks that start from power-up: they set the DC values of vdd and vcm to 0
* before the transient, since ngspice takes the operating point from the DC value.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* REFERENCE
* 1 uA PTAT into IREF, with 50 MOhm of output resistance to VDD. It scales with VDD below
* its DC value, so that a supply ramp starts from a circuit that is wholly off.
bref vdd iref i = 1u * (temper + 273.15) / 300.15 * min(max(v(vdd), 0) / {vdd}, 1)
rref vdd iref 50meg

* CODE PINS
* Static pins follow VDD, as a register on the same supply would.
ed5 d5 0 vdd 0 {floor(code / 32) - 2 * floor(code / 64)}
ed4 d4 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}
ed3 d3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
ed2 d2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
ed1 d1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
ed0 d0 0 vdd 0 {code - 2 * floor(code / 2)}
erange range 0 vdd 0 {range}

* SOURCE
* 2 kOhm differential source at 0.25 V common mode; each deck drives inp and inn against cm.
* The sign-off sets a run's parameters again after the deck, so a vcm of the run wins.
* The common mode ramps with VDD, and decks that start from power-up set its DC value to 0 too.
* With 0.25 V on the M1 gates at VDD = 0, nodes A and the M2 segment drains are held by leakage
* alone, and at 0 C ngspice found no operating point there and silently used its transient op.
.param vcm=0.25
vcm cm 0 dc {vcm} pwl(0 0 {ramp} {vcm})
rsp inp gp 1k
rsn inn gn 1k

* SETTLING AFTER THE RAMP
* After the supply ramp the outputs' common mode came within 1 mV in 118 us + 220 us / (code + 1)
* on the low range and 27 us + 11 us / (code + 1) on the high range (slow_cold, the slowest
* corner), since only IREF/18 charges the DAC's unit gates and only IOUT charges the replica
* and sink gates. Benches that start from the ramp wait 1.5 times that.
.param hold = {1.5 * ((1 - range) * (118e-6 + 220e-6 / (code + 1)) + range * (27e-6 + 11e-6 / (code + 1)))}
.csparam hold = {hold}
