* Middle biquad: node V2 and inductor state x4, infinite Q

.subckt biquad_mid inp inn v1p v1n x2p x2n v3p v3n v2p v2n x4p x4n vcm vtail vcasc vload vdd vss

* INTO V2
xin_v2 inp inn v2p v2n vcm vtail vcasc vload vdd vss ota k={k_v2_vin}
xv1_v2 v1p v1n v2n v2p vcm vtail vcasc vload vdd vss ota k={k_v2_v1}
xx2_v2 x2p x2n v2p v2n vcm vtail vcasc vload vdd vss ota k={k_v2_x2}
xx4_v2 x4p x4n v2n v2p vcm vtail vcasc vload vdd vss ota k={k_v2_x4}
xv3_v2 v3p v3n v2n v2p vcm vtail vcasc vload vdd vss ota k={k_v2_v3}
xneg_v2 v2p v2n vtail vcasc vdd vss negres k={k_v2_vin+k_v2_v1+k_v2_x2+k_v2_x4+k_v2_v3}

* INTO X4
xv2_x4 v2p v2n x4p x4n vcm vtail vcasc vload vdd vss ota k={k_x4_v2}
xv3_x4 v3p v3n x4n x4p vcm vtail vcasc vload vdd vss ota k={k_x4_v3}
xneg_x4 x4p x4n vtail vcasc vdd vss negres k={k_x4_v2+k_x4_v3}

* CAPACITORS
* A 41 ohm poly resistor in series with each cmim adds phase lead that cancels the OTAs'
* excess phase near the edge, which would otherwise act as negative loss and peak the response.
xc_v2p v2p_lead vss cap_cmim w={w_cap_v2} l={w_cap_v2}
xr_v2p v2p v2p_lead vss rppd w=10u l=1.3u
xc_v2n v2n_lead vss cap_cmim w={w_cap_v2} l={w_cap_v2}
xr_v2n v2n v2n_lead vss rppd w=10u l=1.3u
xc_x4p x4p_lead vss cap_cmim w={w_cap_x4} l={w_cap_x4}
xr_x4p x4p x4p_lead vss rppd w=10u l=1.3u
xc_x4n x4n_lead vss cap_cmim w={w_cap_x4} l={w_cap_x4}
xr_x4n x4n x4n_lead vss rppd w=10u l=1.3u

* WIRE LOADS
* From the extracted layout (signoff run signoff/krel_biquad.toml with 40f and 25f here), the
* mean of the two sides, with each p to n coupling counted twice
xw_v2p v2p vss cparasitic c=231f
xw_v2n v2n vss cparasitic c=231f
xw_x4p x4p vss cparasitic c=174f
xw_x4n x4n vss cparasitic c=174f

.ends biquad_mid
