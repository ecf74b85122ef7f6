KREL bias: start-up from an all-zero state at a slow and a fast supply ramp, against the operating point

.param ramp=50u

* SUPPLY AND REFERENCE
* The dc value serves the operating point, the ramp serves the transients.
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.2
vcm_source vcm_ref 0 dc 0.8 pwl(0 0 {ramp} 0.8)
rcm vcm_ref vcm 1k

* BIAS BLOCK
xbias vdd 0 idac ibuffer bias

* DAC AT CODE 32
vdac_meter idac dac_in 0
xdac dac_in 0 0 0 0 0 vdd vcm vtail vcasc vload vdd 0 dac

* BUFFER STAND-IN
* An NMOS diode of 4 um / 2 um, as the buffer's own reference diode
vbuffer_meter ibuffer buffer_in 0
xm_buffer_diode buffer_in buffer_in 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Near the running state, so the operating point finds it rather than the zero-current one
.nodeset v(xbias.pmos_gate)={vdd - 0.5} v(xbias.cascode_gate)=0.65 v(xbias.unit_gate)=0.3 v(xbias.start_gate)=0

.control
* OPERATING POINT
op
let reference = i(vdac_meter)
let reference_ua = 1e6 * reference
let buffer_ua = 1e6 * i(vbuffer_meter)
let startup_current_na = 1e9 * abs(@n.xbias.xm_start.nsg13_lv_nmos[ids])

* SLOW RAMP
save i(vdac_meter)
tran 10n 70u 0 100n uic
meas tran end_slow avg i(vdac_meter) from=69u to=70u

* FAST RAMP
alterparam ramp=100n
reset
save i(vdac_meter)
tran 1n 20u 0 20n uic
meas tran end_fast avg i(vdac_meter) from=19u to=20u

* FIGURES
let reference_ua = op1.reference_ua
let buffer_ua = op1.buffer_ua
let startup_current_na = op1.startup_current_na
let start_ratio_slow = tran1.end_slow / op1.reference
let start_ratio_fast = end_fast / op1.reference
let start_ratio = start_ratio_slow
if abs(start_ratio_fast - 1) > abs(start_ratio_slow - 1)
  let start_ratio = start_ratio_fast
end
print reference_ua buffer_ua startup_current_na start_ratio_slow start_ratio_fast start_ratio
.endc
.end
