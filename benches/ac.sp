ac: differential loop gain of a fully differential amplifier by a probe
* Kit-neutral bench (no model lines; signoff or lubgm supplies models, {vdd}, {vcm}, {vcm_in}).
*
* The amplifier DUT is in unity-gain differential feedback through bench E-sources:
*   FB  = V(VOUTP) - V(VOUTN)                 (Ed, the driving side of the loop break)
*   VINP = VCM_IN - V(FBX)/2, VINN = VCM_IN + V(FBX)/2   (Ep, En, the loaded side)
* A probe breaks the loop between FB and FBX: Vprobe in series (FBX - FB = v) and Iprobe
* into FBX. Two AC runs (Middlebrook's double injection):
*   run 1, voltage injection:  Tv = -V(FB)/V(FBX)
*   run 2, current injection:  IL = current into the driving side (through Vprobe),
*                              Ti = IL/(1-IL)
*   loop gain T from 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
* which is exact here because the bench's E-sources carry no signal backwards.
* Figures:
*   dc_gain_db  |T| in dB at the lowest frequency of the sweep (1 Hz)
*   ugb_mhz     first frequency where |T| falls through 0 dB
*   pm_deg      180 deg plus the continuous phase of T at ugb_mhz
*   idd_ma      current drawn from the VDD source at the operating point (core, bias,
*               common-mode feedback and the IBIAS reference), in mA
* Common mode (architecture 2.2): 1 G-ohm from each output to VCMS gives the sense node a DC
* path (time constant about 0.1 ms with the sense capacitors); VCMS is wired to VCMC; the
* clocks are static (PHI1 high, PHI2 low), so the switched capacitors sit at VCM.
* Loads: 1 pF on each output. IBIAS: 20 uA sunk from the block's IBIAS pin.

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VCM 0 {vcm}
VCMI VCMI 0 {vcm_in}
IBIAS IBIAS 0 20u
VPHI1 PHI1 0 {vdd}
VPHI2 PHI2 0 0

CLP VOUTP 0 1p
CLN VOUTN 0 1p
RTP VOUTP VCMS 1G
RTN VOUTN VCMS 1G

Ed FB 0 VOUTP VOUTN 1
Vprobe FBX FB dc 0 ac 1
Iprobe 0 FBX dc 0 ac 0
Ep VINP VCMI FBX 0 -0.5
En VINN VCMI FBX 0 0.5

.control
set num_threads=1
op
let idd_ma = -i(VDD)*1e3
print idd_ma
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 1 10g
let tv = -v(fb)/v(fbx)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 10g
let il = i(vprobe)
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
