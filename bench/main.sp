KREL main: power-up, lock, request, lock again, then a 2 MHz tone and the 5 plus 60 MHz pair

.include "$ROOT/circuit/filter.spice"
.include "$ROOT/circuit/krel.spice"
.include "$ROOT/bench/krel_cosim.spice"
.model krel_logic d_cosim(simulation="$ROOT/build/cosim/krel_cal_cosim.so")

* TIMELINE
.param t_release=410n t_request=3210n t_request_end=3370n
.param t_tone=6u t_tone_end=7.5u t_pair=7.5u t_stop=8.3u
.param amplitude_tone=50m amplitude_pair=25m

* SUPPLY RAMP AND REFERENCES
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.2
vcm_source vcm_ref 0 0.8
rcm vcm_ref vcm 1k
vrefp_source vrefp_ref 0 0.95
rrefp vrefp_ref vrefp 100
vrefn_source vrefn_ref 0 0.65
rrefn vrefn_ref vrefn 100

* SIGNAL
* A 2 MHz tone for three periods, then the 5 and 60 MHz pair, each starting at a zero crossing.
bsignal signal 0 v = (time >= {t_tone} && time < {t_tone_end} ? {amplitude_tone}*sin(2*pi*2e6*(time - {t_tone})) : 0)
+ + (time >= {t_pair} ? {amplitude_pair}*(sin(2*pi*5e6*(time - {t_pair})) + sin(2*pi*60e6*(time - {t_pair}))) : 0)
bin_p in_p_source 0 v = 0.8 + v(signal)/2
bin_n in_n_source 0 v = 0.8 - v(signal)/2
rin_p in_p_source inp 50
rin_n in_n_source inn 50

* CLOCK, RESET AND REQUEST
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst rst_source rst_n 50
vreq req_source 0 pwl(0 0 {t_request} 0 {t_request + 1n} {vdd} {t_request_end} {vdd} {t_request_end + 1n} 0)
rreq req_source cal_req 50

* ADC LOAD
cload_p outp 0 1p
cload_n outn 0 1p

xdut inp inn outp outn vcm vrefp vrefn clk rst_n cal_req
+ code0 code1 code2 code3 code4 code5 locked vdd 0 krel_cosim

.control
save v(signal) v(outp) v(outn) v(clk) v(rst_n) v(cal_req) v(locked) i(vsupply)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 0.1n 8.3u 0 0.25n
let output = v(outp) - v(outn)
let supply_current = -i(vsupply)
wrdata main.txt v(signal) output v(clk) v(rst_n) v(cal_req) v(locked) supply_current
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
echo "main_stop = 8.3e-6"
.endc
.end
