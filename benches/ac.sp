ac: differential loop gain of a fully differential amplifier by a probe
* ----------------------------------------------------------------------------
* ac.sp         differential loop gain by a probe, supply current
* ----------------------------------------------------------------------------

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

* supplies, levels, clocks held
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VCM 0 {vcm}
VCMI VCMI 0 {vcm_in}
IBIAS IBIAS 0 20u
VPHI1 PHI1 0 {vdd}
VPHI2 PHI2 0 0

* loads and common-mode ties
* The 1 G-ohm ties give the sense node VCMS a DC path while the clocks are held.
CLP VOUTP 0 1p
CLN VOUTN 0 1p
RTP VOUTP VCMS 1G
RTN VOUTN VCMS 1G

* unity-gain differential feedback through the probe
Ed FB 0 VOUTP VOUTN 1
Vprobe FBX FB dc 0 ac 1
Iprobe 0 FBX dc 0 ac 0
Ep VINP VCMI FBX 0 -0.5
En VINN VCMI FBX 0 0.5

.control
set num_threads=1

* supply current at the operating point
op
let idd_ma = -i(VDD)*1e3
print idd_ma

* voltage injection
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 1 10g
let tv = -v(fb)/v(fbx)

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 10g
let il = i(vprobe)

* loop gain
* T from 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), exact here as the E-sources carry no signal back
let t = 1/(1/(1+ac1.tv) + 1 - il) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
let dc_gain_db = tdb[0]
print dc_gain_db
meas ac ugb_hz when tdb=0 fall=1
meas ac ph_ugb find tph at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + ph_ugb
print ugb_mhz
print pm_deg
.endc
.end
