* ----------------------------------------------------------------------------
* ota_clip.spice  behavioural fc_ota clipped on its positive side
* ----------------------------------------------------------------------------

* Same pins and single pole as ota_doublet.spice, without the doublet. The differential
* output is clipped at {clip} volts on the positive side only, so with the integrator
* starting near zero the rising 0.5 V step ends 0.5 V - {clip} short of its target and
* the falling step settles as usual.
.subckt fc_ota VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS
G1   0  A  VINP VINN  1m
R0   A  0  10meg
C0   A  0  0.884p
B1   B  0  V = min(v(A), {clip})
EP   VOUTP VCM B 0  0.5
EN   VOUTN VCM B 0 -0.5
RB   IBIAS 0 1meg
.ends fc_ota
