* Fifth-order elliptic gm-C ladder: three cells joined

.include sizes.spice

.subckt filter inp inn outp outn vcm vtail vcasc vload trim0 trim1 trim2 trim3 trim4 vdd vss
xsrc inp inn v2p v2n x4p x4n outp outn v1p v1n x2p x2n vcm vtail vcasc vload
+ trim0 trim1 trim2 trim3 trim4 vdd vss biquad_src
xmid inp inn v1p v1n x2p x2n outp outn v2p v2n x4p x4n vcm vtail vcasc vload
+ trim0 trim1 trim2 trim3 trim4 vdd vss biquad_mid
xload inp inn v1p v1n x2p x2n x4p x4n outp outn vcm vtail vcasc vload vdd vss integ_load
.ends filter
