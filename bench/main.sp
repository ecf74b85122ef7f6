KREL main: power-up and lock, a 2 MHz tone and the 5 plus 60 MHz pair into the ADC sampler, then a request and the relock

.include "$ROOT/circuit/filter.spice"
.include "$ROOT/circuit/krel.spice"
.include "$ROOT/bench/krel_cosim.spice"
.include "$ROOT/bench/adc_sampler.spice"
.model krel_logic d_cosim(simulation="$ROOT/build/cosim/krel_cal_cosim.so")

* TIMELINE
* rst_n rises at 1.21 us, between two clock edges, as in calibrate. The bias block is still
* settling then at the slow corners, which the search tolerates. A search takes 56 cycles, so the first lock comes
* near 3.45 us. The tone then runs for 1 us of settling and four periods and a little more, the
* pair for 0.4 us of settling and one period of 5 MHz. The request comes after the pair, 5 ns
* after a clock edge, and the relock 57 cycles later, near 9.57 us. krel/main_figures.py holds
* the same times.
.param t_ramp=100n t_release=1210n
.param t_tone=3.62u t_sampler=4.52u t_pair=6.67u t_pair_end=7.27u t_sampler_end=7.27u
.param t_request=7290n t_request_end=7450n t_stop=9.75u
.param amplitude_tone=50m amplitude_pair=25m f_sample=60e6
.csparam stop = {t_stop}

* SUPPLY RAMP AND REFERENCES
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 0.2
vcm_source vcm_ref 0 0.8
rcm vcm_ref vcm 1k
vrefp_source vrefp_ref 0 0.95
rrefp vrefp_ref vrefp 100
vrefn_source vrefn_ref 0 0.65
rrefn vrefn_ref vrefn 100

* SIGNAL
* The amplitudes are differential peaks. The 2 MHz tone is 100 mVpp. Each tone starts at a
* zero crossing, and the pair ends at a zero crossing of both its tones.
bsignal signal 0 v = (time >= {t_tone} && time < {t_pair} ? {amplitude_tone}*sin(2*pi*2e6*(time - {t_tone})) : 0)
+ + (time >= {t_pair} && time < {t_pair_end} ? {amplitude_pair}*(sin(2*pi*5e6*(time - {t_pair})) + sin(2*pi*60e6*(time - {t_pair}))) : 0)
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

* ADC SAMPLER
* The sampler and its clock buffer have their own supply, so vsupply carries the IP alone.
* It tracks in the first half of each period. Its edges set the time step, and the locks do not
* see the pins, so it switches only from t_sampler, shortly before the THD record, to the end of
* the pair, and tracks without switching otherwise.
vdd_adc vdd_sampler 0 {vdd}
vsample_clock sample_clock_source 0 pulse({vdd} 0 {t_sampler + 0.5/f_sample} 100p 100p {0.5/f_sample - 100p} {1/f_sample}
+ {floor(0.5 + (t_sampler_end - t_sampler)*f_sample)})
rsample_clock sample_clock_source sample_clock_in 50
xsample_clock_buffer track sample_clock_in vdd_sampler 0 sg13g2_buf_2
xsampler outp outn track vdd_sampler 0 adc_sampler

xdut inp inn outp outn vcm vrefp vrefn clk rst_n cal_req
+ code0 code1 code2 code3 code4 code5 locked out_of_range vdd 0 krel_cosim

.control
* BRANCH CURRENTS
* ids of the devices that take each branch's current from vdd. The filter OTAs' 133 supply
* devices are not listed, since a drawn cell renumbers its devices. The filter is what remains
* of the supply current.
save v(clk) v(rst_n) v(cal_req) v(locked) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.xkrel.v3p) v(xdut.xkrel.v3n) v(xsampler.cap_p) v(xsampler.cap_n)
+ v(xsampler.sample) v(xsampler.reset) i(vsupply)
* bias block and DAC
save @n.xdut.xkrel.xbias.xm_pmos_diode.nsg13_lv_pmos[ids] @n.xdut.xkrel.xbias.xm_pmos_unit.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xbias.xm_out_dac.nsg13_lv_pmos[ids] @n.xdut.xkrel.xbias.xm_out_buffer.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xbias.xm_pullup.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdac.xm_pdiode.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdac.xm_pmaster.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdac.xm_pbias.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdac.xm_pshift.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdac.xm_load_diode.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdac.xm_follower.nsg13_lv_nmos[ids]
* output buffer
save @n.xdut.xkrel.xbuffer.xm_follower_p.nsg13_lv_nmos[ids] @n.xdut.xkrel.xbuffer.xm_follower_n.nsg13_lv_nmos[ids]
* replica OTAs, replica load bias and control inverters, comparator
save @n.xdut.xkrel.xreplica.xota1.xm_load_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota1.xm_load_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota1.xm_trim_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota1.xm_trim_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota1.xm_cmdiode.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota1.xm_sense_p.nsg13_lv_nmos[ids] @n.xdut.xkrel.xreplica.xota1.xm_sense_n.nsg13_lv_nmos[ids]
+ @n.xdut.xkrel.xreplica.xota2.xm_load_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota2.xm_load_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota2.xm_trim_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota2.xm_trim_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota2.xm_cmdiode.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota2.xm_sense_p.nsg13_lv_nmos[ids] @n.xdut.xkrel.xreplica.xota2.xm_sense_n.nsg13_lv_nmos[ids]
+ @n.xdut.xkrel.xreplica.xota3.xm_load_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota3.xm_load_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota3.xm_trim_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota3.xm_trim_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota3.xm_cmdiode.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota3.xm_sense_p.nsg13_lv_nmos[ids] @n.xdut.xkrel.xreplica.xota3.xm_sense_n.nsg13_lv_nmos[ids]
+ @n.xdut.xkrel.xreplica.xota4.xm_load_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota4.xm_load_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota4.xm_trim_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xota4.xm_trim_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota4.xm_cmdiode.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xota4.xm_sense_p.nsg13_lv_nmos[ids] @n.xdut.xkrel.xreplica.xota4.xm_sense_n.nsg13_lv_nmos[ids]
+ @n.xdut.xkrel.xreplica.xm_load_diode.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_enable_b_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_enable_on_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_precharge_b_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_precharge_on_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_integrate_b_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_integrate_on_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_chop_b_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_chop_on_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_hold_p1.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_hold_b_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_late_b_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_late_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xreplica.xm_cross_b_p1.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_cross_b_p2.nsg13_lv_pmos[ids] @n.xdut.xkrel.xreplica.xm_cross_on_p.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xcomp.xm_latch_p_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xcomp.xm_latch_p_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xcomp.xm_reset_latch_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xcomp.xm_reset_latch_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xcomp.xm_reset_drain_p.nsg13_lv_pmos[ids] @n.xdut.xkrel.xcomp.xm_reset_drain_n.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xcomp.xm_outp_up_latch.nsg13_lv_pmos[ids] @n.xdut.xkrel.xcomp.xm_outp_up_feedback.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xcomp.xm_outn_up_latch.nsg13_lv_pmos[ids] @n.xdut.xkrel.xcomp.xm_outn_up_feedback.nsg13_lv_pmos[ids]
* standard-cell drivers
save @n.xdut.xkrel.xdrv_b0.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_b0.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_b1.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_b1.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_b2.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_b2.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_b3.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_b3.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_b4.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_b4.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_b5.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_b5.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_en.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_en.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_pre.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_pre.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_int.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_int.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_chop.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_chop.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_str.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_str.xp1.nsg13_lv_pmos[ids]
+ @n.xdut.xkrel.xdrv_slow.xp0.nsg13_lv_pmos[ids] @n.xdut.xkrel.xdrv_slow.xp1.nsg13_lv_pmos[ids]

* TRANSIENT
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device, here
* d_cosim and its bridges, which more than halves the step at every edge of the sampler.
* xtrtol keeps the default. The step is capped at 2 ns only so that the alias record resolves
* the 60 MHz tone, and the clock and sampler edges set it everywhere else. The sampler's
* switching still takes two thirds of the steps. A trtol of 20 saved a quarter of the run but
* raised the THD record's floor to about -63 dBc a bin.
set xtrtol=7
tran 1n $&stop 0 2n

* BRANCH SUMS
let bias_current = @n.xdut.xkrel.xbias.xm_pmos_diode.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xbias.xm_pmos_unit.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xbias.xm_out_dac.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xbias.xm_out_buffer.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xbias.xm_pullup.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdac.xm_pdiode.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdac.xm_pmaster.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdac.xm_pbias.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdac.xm_pshift.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdac.xm_load_diode.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdac.xm_follower.nsg13_lv_nmos[ids]
let buffer_current = @n.xdut.xkrel.xbuffer.xm_follower_p.nsg13_lv_nmos[ids] + @n.xdut.xkrel.xbuffer.xm_follower_n.nsg13_lv_nmos[ids]
let calibration_current = @n.xdut.xkrel.xreplica.xota1.xm_load_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota1.xm_load_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota1.xm_trim_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota1.xm_trim_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota1.xm_cmdiode.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota1.xm_sense_p.nsg13_lv_nmos[ids] + @n.xdut.xkrel.xreplica.xota1.xm_sense_n.nsg13_lv_nmos[ids]
+ + @n.xdut.xkrel.xreplica.xota2.xm_load_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota2.xm_load_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota2.xm_trim_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota2.xm_trim_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota2.xm_cmdiode.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota2.xm_sense_p.nsg13_lv_nmos[ids] + @n.xdut.xkrel.xreplica.xota2.xm_sense_n.nsg13_lv_nmos[ids]
+ + @n.xdut.xkrel.xreplica.xota3.xm_load_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota3.xm_load_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota3.xm_trim_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota3.xm_trim_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota3.xm_cmdiode.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota3.xm_sense_p.nsg13_lv_nmos[ids] + @n.xdut.xkrel.xreplica.xota3.xm_sense_n.nsg13_lv_nmos[ids]
+ + @n.xdut.xkrel.xreplica.xota4.xm_load_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota4.xm_load_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota4.xm_trim_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xota4.xm_trim_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota4.xm_cmdiode.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xota4.xm_sense_p.nsg13_lv_nmos[ids] + @n.xdut.xkrel.xreplica.xota4.xm_sense_n.nsg13_lv_nmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_load_diode.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_enable_b_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_enable_on_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_precharge_b_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_precharge_on_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_integrate_b_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_integrate_on_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_chop_b_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_chop_on_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_hold_p1.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_hold_b_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_late_b_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_late_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xreplica.xm_cross_b_p1.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_cross_b_p2.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xreplica.xm_cross_on_p.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xcomp.xm_latch_p_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xcomp.xm_latch_p_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xcomp.xm_reset_latch_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xcomp.xm_reset_latch_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xcomp.xm_reset_drain_p.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xcomp.xm_reset_drain_n.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xcomp.xm_outp_up_latch.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xcomp.xm_outp_up_feedback.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xcomp.xm_outn_up_latch.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xcomp.xm_outn_up_feedback.nsg13_lv_pmos[ids]
let driver_current = @n.xdut.xkrel.xdrv_b0.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_b0.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_b1.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_b1.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_b2.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_b2.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_b3.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_b3.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_b4.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_b4.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_b5.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_b5.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_en.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_en.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_pre.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_pre.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_int.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_int.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_chop.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_chop.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_str.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_str.xp1.nsg13_lv_pmos[ids]
+ + @n.xdut.xkrel.xdrv_slow.xp0.nsg13_lv_pmos[ids] + @n.xdut.xkrel.xdrv_slow.xp1.nsg13_lv_pmos[ids]

* RECORD
let supply_current = -i(vsupply)
let sampled = v(xsampler.cap_p) - v(xsampler.cap_n)
wrdata main.txt v(clk) v(rst_n) v(cal_req) v(locked)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.xkrel.v3p) v(xdut.xkrel.v3n) sampled v(xsampler.sample) v(xsampler.reset)
+ supply_current bias_current buffer_current calibration_current driver_current
.endc
.end
