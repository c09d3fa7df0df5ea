cmfb: common-mode feedback loop gain of a fully differential amplifier by a probe
* ----------------------------------------------------------------------------
* cmfb.sp       common-mode loop gain, probe between VCMS and VCMC
* ----------------------------------------------------------------------------

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS fc_ota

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

* unity-gain differential feedback
* It holds the outputs at their DC level and carries no common mode.
Ed FB   0    VOUTP VOUTN 1
Ep VINP VCMI FB    0     -0.5
En VINN VCMI FB    0      0.5

* probe: VCMS is the driving side, the CMFB pair's gate at VCMC the loaded side
Vprobe VCMC VCMS dc 0 ac 1
Iprobe 0    VCMC dc 0 ac 0

.control
set num_threads=1

* voltage injection
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 1 10g
let tv = -v(vcms)/v(vcmc)

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 10g
let il = i(vprobe)

* loop gain T from 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), with 1/(1+Ti) = 1 - IL
* IL is the part of the injected current that flows on into VCMS.
let t   = 1/(1/(1+ac1.tv) + 1 - il) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
let cmfb_gain_db = tdb[0]
print cmfb_gain_db
meas ac cmfb_ugb_hz when tdb=0 fall=1
meas ac ph_ugb find tph at=cmfb_ugb_hz
let cmfb_ugb_mhz = cmfb_ugb_hz/1e6
let pm_deg = 180 + ph_ugb
print cmfb_ugb_mhz

* no margin for a loop of the wrong sign, which starts at 180 deg
if real(t[0]) > 0
  print pm_deg
end
.endc
.end
