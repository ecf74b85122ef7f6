* Load integrator: node V3, the filter output, lossy first order

.subckt integ_load inp inn v1p v1n x2p x2n x4p x4n v3p v3n vcm vtail vcasc vload vdd vss

* INTO V3
xin_v3 inp inn v3p v3n vcm vtail vcasc vload vdd vss ota k={k_v3_vin}
xv1_v3 v1p v1n v3n v3p vcm vtail vcasc vload vdd vss ota k={k_v3_v1}
xx2_v3 x2p x2n v3p v3n vcm vtail vcasc vload vdd vss ota k={k_v3_x2}
xx4_v3 x4p x4n v3p v3n vcm vtail vcasc vload vdd vss ota k={k_v3_x4}
xv3_v3 v3p v3n v3n v3p vcm vtail vcasc vload vdd vss ota k={k_v3_v3}

* CAPACITORS
* A 50 ohm poly resistor in series with each cmim adds phase lead that cancels the OTAs'
* excess phase near the edge, which would otherwise act as negative loss and peak the response.
xc_v3p v3p_lead vss cap_cmim w={w_cap_v3} l={w_cap_v3}
xr_v3p v3p v3p_lead vss rppd w=10u l=1.6u
xc_v3n v3n_lead vss cap_cmim w={w_cap_v3} l={w_cap_v3}
xr_v3n v3n v3n_lead vss rppd w=10u l=1.6u

* WIRE LOADS
xw_v3p v3p vss cparasitic c=40f
xw_v3n v3n vss cparasitic c=40f

.ends integ_load
