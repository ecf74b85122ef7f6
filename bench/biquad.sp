KREL middle biquad alone: resonance of the V2 and x4 loop against a unit integrator at the same code

.include "$ROOT/circuit/sizes.spice"
.include "$ROOT/circuit/ota.spice"
.include "$ROOT/circuit/dac.spice"
.csparam k_product = {k_v2_x4*k_x4_v2}

* BIAS AT CODE 30, THE TYPICAL LOCK CODE
vdd vdd 0 {vdd}
vcm_source vcm_ref 0 0.8
rcm vcm_ref vcm 1k
vlevel level 0 0.8
ibias_source vdd ibias 10u
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
vb5 b5 0 0
xdac ibias b0 b1 b2 b3 b4 b5 vcm vtail vcasc vload vdd 0 dac

* CELL
* Its other inputs sit at 0.80 V. A differential current into V2 reads the loop's impedance,
* which peaks at the resonance.
xdut level level level level level level level level v2p v2n x4p x4n vcm vtail vcasc vload vdd 0 biquad_mid
itank_p 0 v2p dc 0 ac 0.5
itank_n 0 v2n dc 0 ac -0.5

* UNIT INTEGRATOR
* One k=1 OTA into one 4 pF cmim per side, the replica's unit. Its gain crosses 1 at f_unit.
vunit_p unit_inp 0 dc 0.8 ac 0.5
vunit_n unit_inn 0 dc 0.8 ac -0.5
xunit unit_inp unit_inn unit_outp unit_outn vcm vtail vcasc vload vdd 0 ota k=1
xcap_p unit_outp 0 cap_cmim w=51.6u l=51.6u
xcap_n unit_outn 0 cap_cmim w=51.6u l=51.6u

.control
save v2p v2n unit_outp unit_outn

* COARSE SWEEP
ac lin 2000 1meg 60meg
let unit_gain = mag(v(unit_outp) - v(unit_outn))
meas ac f_unit_hz when unit_gain=1 fall=1
let tank_coarse = mag(v(v2p) - v(v2n))
let slope_coarse = deriv(tank_coarse)
meas ac f_coarse_hz when slope_coarse=0 fall=1
let f_low = 0.97*f_coarse_hz
let f_high = 1.03*f_coarse_hz
set f_unit = "$&f_unit_hz"

* FINE SWEEP AROUND THE PEAK
ac lin 2001 $&f_low $&f_high
let tank_fine = mag(v(v2p) - v(v2n))
let slope_fine = deriv(tank_fine)
meas ac f_resonance_hz when slope_fine=0 fall=1
let expected = $f_unit*sqrt(k_product)
let error = 100*(f_resonance_hz/expected - 1)
let f_unit_mhz = $f_unit/1e6
let f_resonance_mhz = f_resonance_hz/1e6
echo "f_unit_mhz = $&f_unit_mhz"
echo "f_resonance_mhz = $&f_resonance_mhz"
echo "resonance_error_pct = $&error"
.endc
.end
