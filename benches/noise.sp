noise: input-referred differential noise of a fully differential amplifier
* ----------------------------------------------------------------------------
* noise.sp      input-referred differential noise at 1 MHz
* ----------------------------------------------------------------------------

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

* supplies, levels, clocks held
VDD   VDD   0 {vdd}
VSS   VSS   0 0
VREF  VCM   0 {vcm}
VCMI  VCMI  0 {vcm_in}
IBIAS IBIAS 0 20u
VPHI1 PHI1  0 {vdd}
VPHI2 PHI2  0 0

* loads and common-mode ties
CLP VOUTP 0    1p
CLN VOUTN 0    1p
RTP VOUTP VCMS 1G
RTN VOUTN VCMS 1G

* unity-gain differential feedback with VSIG in series with the inputs
Ed   FB   0    VOUTP VOUTN 1
VSIG FBX  FB   dc 0 ac 1
Ep   VINP VCMI FBX   0     -0.5
En   VINN VCMI FBX   0      0.5

.control
set num_threads=1
noise v(VOUTP,VOUTN) VSIG lin 1 1meg 1meg
let vn_1mhz_nv = inoise_spectrum*1e9
print vn_1mhz_nv
.endc
.end
