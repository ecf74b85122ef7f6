KREL ota: code sweep, DC gain, node loss, replica-input compression, CMFB loop and headroom

.include "$ROOT/circuit/sizes.spice"
.csparam supply = {vdd}

* BIAS
vdd vdd 0 {vdd}
vcm_source vcm_ref 0 0.8
rcm vcm_ref vcm 1k
vref ref 0 0.8
ibias_source vdd ibias 10u
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
xdac ibias b0 b1 b2 b3 b4 b5 vcm vtail vcasc vdd 0 dac

* GM: OUTPUTS HELD AT 0.80 V
vgm_p gm_inp 0 dc 0.8 ac 0.5
vgm_n gm_inn 0 dc 0.8 ac -0.5
vgm_out_p gm_outp ref 0
vgm_out_n gm_outn ref 0
xgm gm_inp gm_inn gm_outp gm_outn vcm vtail vcasc vdd 0 ota k=1

* COMPRESSION: 59.7 MV DIFFERENTIAL, AS AT THE REPLICA INPUT
vlarge large_d 0 0
blarge_p large_inp 0 v = 0.8 + v(large_d)/2
blarge_n large_inn 0 v = 0.8 - v(large_d)/2
vlarge_out_p large_outp ref 0
vlarge_out_n large_outn ref 0
xlarge large_inp large_inn large_outp large_outn vcm vtail vcasc vdd 0 ota k=1

* DC GAIN: OUTPUTS OPEN ON 4 PF
vgain_p gain_inp 0 dc 0.8 ac 0.5
vgain_n gain_inn 0 dc 0.8 ac -0.5
xgain gain_inp gain_inn gain_outp gain_outn vcm vtail vcasc vdd 0 ota k=1
cgain_p gain_outp 0 4p
cgain_n gain_outn 0 4p

* NODE V2 LOSS: ITS FIVE OTAS AND ITS NEGRES
xv2_a ref ref v2p v2n vcm vtail vcasc vdd 0 ota k={k_v2_vin}
xv2_b ref ref v2p v2n vcm vtail vcasc vdd 0 ota k={k_v2_v1}
xv2_c ref ref v2p v2n vcm vtail vcasc vdd 0 ota k={k_v2_x2}
xv2_d ref ref v2p v2n vcm vtail vcasc vdd 0 ota k={k_v2_x4}
xv2_e ref ref v2p v2n vcm vtail vcasc vdd 0 ota k={k_v2_v3}
xv2_neg v2p v2n vtail vcasc vdd 0 negres k={k_v2_vin + k_v2_v1 + k_v2_x2 + k_v2_x4 + k_v2_v3}
cv2_p v2p 0 4p
cv2_n v2n 0 4p
iv2_p 0 v2p dc 0 ac 0.5
iv2_n 0 v2n dc 0 ac -0.5

* CMFB LOOP OF NODE V1, BROKEN AT THE NODE
* The driving OTAs' outputs are held by a common-mode source, so their feedback current is
* read without closing the loop. The node's passive load is driven apart by a common-mode current.
* The self-loading OTA of V1 appears twice, once driving and once reading.
vcm_drive cm_drive_ac 0 dc 0.8 ac 1
vdrive_p cm_drive_ac drive_p 0
vdrive_n cm_drive_ac drive_n 0
xv1_a ref ref drive_p drive_n vcm vtail vcasc vdd 0 ota k={k_v1_vin}
xv1_b ref ref drive_p drive_n vcm vtail vcasc vdd 0 ota k={k_v1_v1}
xv1_c ref ref drive_p drive_n vcm vtail vcasc vdd 0 ota k={k_v1_x2}
xv1_d ref ref drive_p drive_n vcm vtail vcasc vdd 0 ota k={k_v1_x4}
xload_p load_p load_p_lead 0 rppd w=10u l=1.3u
xload_n load_n load_n_lead 0 rppd w=10u l=1.3u
xcap_p load_p_lead 0 cap_cmim w={w_cap_v1} l={w_cap_v1}
xcap_n load_n_lead 0 cap_cmim w={w_cap_v1} l={w_cap_v1}
xw_load_p load_p 0 cparasitic c=40f
xw_load_n load_n 0 cparasitic c=40f
xread_a load_p load_n ref ref vcm vtail vcasc vdd 0 ota k={k_v1_v1}
xread_b load_p load_n ref ref vcm vtail vcasc vdd 0 ota k={k_x2_v1}
xread_c load_p load_n ref ref vcm vtail vcasc vdd 0 ota k={k_v2_v1}
vload_dc load_dc 0 0.8
rload_p load_dc load_p 10meg
rload_n load_dc load_n 10meg
iload_p 0 load_p dc 0 ac 0.5
iload_n 0 load_n dc 0 ac 0.5

* CAPACITOR CORNER
vcap cap_top 0 dc 0 ac 1
xcap_unit cap_top 0 cap_cmim w=51.6u l=51.6u

.control
let code = 0
let gm = vector(64)
while code < 64
  let bit = 0
  while bit < 6
    let value = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    if bit = 0
      alter vb0 dc = value
    end
    if bit = 1
      alter vb1 dc = value
    end
    if bit = 2
      alter vb2 dc = value
    end
    if bit = 3
      alter vb3 dc = value
    end
    if bit = 4
      alter vb4 dc = value
    end
    if bit = 5
      alter vb5 dc = value
    end
    let bit = bit + 1
  end
  ac lin 1 1k 1k
  let gm[code] = real(i(vgm_out_p))
  destroy
  let code = code + 1
end
let codes = vector(64)
setscale codes
wrdata gm_codes.txt gm

* CAPACITOR SCALE
ac lin 1 1meg 1meg
let cap_current = -i(vcap)
wrdata cap_unit.txt cap_current
destroy

* CODES 0 AND 63
* vsat is the kit model's V_DS - V_DS,sat. headroom_mv is the smallest one in the stack at code 63.
foreach level 0 1
  let value = supply * $level
  alter vb0 dc = value
  alter vb1 dc = value
  alter vb2 dc = value
  alter vb3 dc = value
  alter vb4 dc = value
  alter vb5 dc = value
  op
  let headroom_load = @n.xgm.xm_load_p.nsg13_lv_pmos[vsat]
  let headroom_cascode = @n.xgm.xm_casc_p.nsg13_lv_nmos[vsat]
  let headroom_pair = @n.xgm.xm_in_p.nsg13_lv_nmos[vsat]
  let headroom_tail = @n.xgm.xm_tail_p.nsg13_lv_nmos[vsat]
  print headroom_load headroom_cascode headroom_pair headroom_tail
  if $level = 1
    let margins = vector(4)
    let margins[0] = headroom_load
    let margins[1] = headroom_cascode
    let margins[2] = headroom_pair
    let margins[3] = headroom_tail
    let headroom_mv = 1000 * vecmin(margins)
    print headroom_mv
  end
  let common_mode_v2 = v(v2p)
  print common_mode_v2
  dc vlarge -0.0597 0.0597 0.0001
  let current = (i(vlarge_out_p) - i(vlarge_out_n)) / 2
  let last = length(current) - 1
  let middle = floor(last / 2)
  let gm_large = (current[last] - current[0]) / 0.1194
  let gm_small = (current[middle + 10] - current[middle - 10]) / 2m
  let compression_pct = 100 * (1 - gm_large / gm_small)
  print gm_large gm_small compression_pct
  destroy
  ac dec 10 10 10
  let dc_gain_db = db((v(gain_outp) - v(gain_outn)))
  let loss_v2 = real(1 / (v(v2p) - v(v2n))) / 251.3e-6
  print dc_gain_db loss_v2
  destroy
  ac dec 40 10k 2g
  if $level = 0
    wrdata cmfb_code_0.txt i(vdrive_p) i(vdrive_n) v(load_p)
  else
    wrdata cmfb_code_63.txt i(vdrive_p) i(vdrive_n) v(load_p)
  end
  destroy
end
.endc
.end
