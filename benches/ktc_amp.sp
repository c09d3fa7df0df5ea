ktc_amp: fc_ota's noise on Cs in the phi2 configuration of the first integrator (Figure 5-3)
* ----------------------------------------------------------------------------
* ktc_amp.sp    amplifier noise that each phi2 leaves on Cs
* ----------------------------------------------------------------------------

* bin/lubgm ktc places the kit's header and the cells' netlist after the title line.

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

* ---- supplies, levels, clocks held -----------------------------------------
VDD   VDD   0 {vdd}
VSS   VSS   0 0
VREF  VCM   0 {vcm}
VCMI  VCMI  0 {vcm_in}
IBIAS IBIAS 0 20u
VPHI1 PHI1  0 {vdd}
VPHI2 PHI2  0 0

* ---- loads and common-mode ties ---------------------------------------------
CLP VOUTP 0    1p
CLN VOUTN 0    1p
RTP VOUTP VCMS 1G
RTN VOUTN VCMS 1G

* ---- phi2: S2 and S4 closed as noiseless 100 ohm ----------------------------
* VSP and VSN drive a differential voltage on Cs for the transfer.
R2P LP   VCMI  100 noisy=0
VSP LP   XP    dc 0 ac 0.5
CSP XP   RP    1p
R4P RP   VINN  100 noisy=0
CIP VINN VOUTP 1p
R2N LN   VCMI  100 noisy=0
VSN LN   XN    dc 0 ac 0.5 180
CSN XN   RN    1p
R4N RN   VINP  100 noisy=0
CIN VINP VOUTN 1p

* ---- DC feedback of benches/noise.sp through 1 G-ohm, open from 1 kHz up ------
* 1 T-ohm let the SG13G2 pair's gate current lift the inputs to 0.82 V.
Ed  FB   0     VOUTP VOUTN 1
Ep  EP   VCMI  FB    0     -0.5
En  EN   VCMI  FB    0      0.5
RDP VINP EP    1G noisy=0
RDN VINN EN    1G noisy=0

* ---- differential voltage on Cs, the charge each phi2 leaves behind --------
ECP DP   0     XP RP 1
ECN DP   CSD   XN RN 1

.control
set num_threads=1

* closed-loop -3 dB frequency of the voltage on Cs
ac dec 50 10k 10g
let gain = mag(v(voutp,voutn))
meas ac ktc_amp_gain_lf find gain at=10k
let edge = ktc_amp_gain_lf/sqrt(2)
meas ac ktc_amp_f3db_hz when gain=edge fall=1
let fifth = ktc_amp_f3db_hz/5
set fifth = "$&fifth"

* noise on Cs from half the 2.2 us clock of benches/step.sp up, where sampling folds it in
noise v(csd) vsp dec 50 227.27k 100g
let ktc_amp_var = onoise_total^2
print ktc_amp_var

* density at a fifth of the -3 dB frequency, for the one-pole estimate
noise v(csd) vsp lin 1 $fifth $fifth
let ktc_amp_density = onoise_spectrum^2
print ktc_amp_density
.endc
.end
