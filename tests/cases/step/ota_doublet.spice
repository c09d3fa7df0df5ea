* ----------------------------------------------------------------------------
* ota_doublet.spice  behavioural fc_ota with a slow pole-zero doublet
* ----------------------------------------------------------------------------

* Same pins as fc_ota. The differential gain is gm R = 10000 with its pole at
* gm / (2 pi C) = 180 MHz, followed by a lag network R1, R2 = 1 k - R1, C2 whose zero
* lies at 1 / (2 pi R2 C2) and pole at 1 / (2 pi 1 k C2): {r1} = 80 ohm and {c2} = 32 pF
* put them 8 % apart near 5 MHz, which leaves a slow settling tail; {r1} near 0 removes
* it. The outputs sit at VCM plus and minus half the differential output; VCMS, VCMC,
* IBIAS, PHI1 and PHI2 are not used.
.subckt fc_ota VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS
G1   0  A  VINP VINN  1m
R0   A  0  10meg
C0   A  0  0.884p
E1   A1 0  A 0  1
R1   A1 B  {r1}
R2   B  M  {1000 - r1}
C2   M  0  {c2}
EP   VOUTP VCM B 0  0.5
EN   VOUTN VCM B 0 -0.5
RB   IBIAS 0 1meg
.ends fc_ota
