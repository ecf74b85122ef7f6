* Source biquad: node V1 (source termination) and inductor state x2

.subckt biquad_src inp inn v2p v2n x4p x4n v3p v3n v1p v1n x2p x2n vcm vtail vcasc vload
+ trim0 trim1 trim2 trim3 trim4 vdd vss

* INTO V1
xin_v1 inp inn v1p v1n vcm vtail vcasc vload vdd vss ota k={k_v1_vin}
xv1_v1 v1p v1n v1n v1p vcm vtail vcasc vload vdd vss ota k={k_v1_v1}
xx2_v1 x2p x2n v1n v1p vcm vtail vcasc vload vdd vss ota k={k_v1_x2}
xx4_v1 x4p x4n v1n v1p vcm vtail vcasc vload vdd vss ota k={k_v1_x4}
xv3_v1 v3p v3n v1n v1p vcm vtail vcasc vload vdd vss ota k={k_v1_v3}

* INTO X2
xv1_x2 v1p v1n x2p x2n vcm vtail vcasc vload vdd vss ota k={k_x2_v1}
xv2_x2 v2p v2n x2n x2p vcm vtail vcasc vload vdd vss ota k={k_x2_v2}
xneg_x2 x2p x2n vtail vcasc trim0 trim1 trim2 trim3 trim4 vdd vss negres k={k_x2_v1+k_x2_v2}

* CAPACITORS
* A 50 ohm poly resistor in series with each cmim adds phase lead that cancels the OTAs'
* excess phase near the edge, which would otherwise act as negative loss and peak the response.
xc_v1p v1p_lead vss cap_cmim w={w_cap_v1} l={w_cap_v1}
xr_v1p v1p v1p_lead vss rppd w=10u l=1.6u
xc_v1n v1n_lead vss cap_cmim w={w_cap_v1} l={w_cap_v1}
xr_v1n v1n v1n_lead vss rppd w=10u l=1.6u
xc_x2p x2p_lead vss cap_cmim w={w_cap_x2} l={w_cap_x2}
xr_x2p x2p x2p_lead vss rppd w=10u l=1.6u
xc_x2n x2n_lead vss cap_cmim w={w_cap_x2} l={w_cap_x2}
xr_x2n x2n x2n_lead vss rppd w=10u l=1.6u

* WIRE LOADS
xw_v1p v1p vss cparasitic c=40f
xw_v1n v1n vss cparasitic c=40f
xw_x2p x2p vss cparasitic c=25f
xw_x2n x2n vss cparasitic c=25f
xw_inp inp vss cparasitic c=15f
xw_inn inn vss cparasitic c=15f

.ends biquad_src
