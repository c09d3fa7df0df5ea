* A test amplifier of known figures for the ac bench (bench-only ideal elements).
* Differential transconductance gm = 1 mS into R = 1 Meg || C = 1 pF on each output:
*   differential gain gm*R = 1000 (60 dB), pole 1/(2 pi R C) = 159.15 kHz,
*   unity-gain frequency of the loop gain gm/(2 pi C) = 159.15 MHz (single pole, PM = 90 deg
*   less the small phase of the second pole below).
* A second pole at 1 GHz is made by a buffer with an RC (1 k, 159.15 fF) ahead of the
* transconductors, so the phase margin is 90 - atan(159.15/1000) = 80.96 deg.
* Idd: a 0.5 mA resistor load from VDD, so idd_ma = 0.5 at vdd = 1.8 V.
.subckt fc_ota VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS
Ein D 0 VINP VINN 1
Rp D DF 1k
Cp DF 0 159.155f
Gp VCMX VOUTP DF 0 0.5m
Gn VOUTN VCMX DF 0 0.5m
* outputs referred to VCM through 1 Meg (the common mode sits at VCM)
Rop VOUTP VCMX 1Meg
Ron VOUTN VCMX 1Meg
Vcmx VCMX VCM 0
Rdd VDD VSS 3.6k
.ends
