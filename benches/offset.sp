offset: input-referred differential offset of a fully differential amplifier
* ----------------------------------------------------------------------------
* offset.sp     input-referred offset in unity-gain differential feedback
* ----------------------------------------------------------------------------

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

* supplies, levels, clocks held
VDD   VDD  0 {vdd}
VSS   VSS  0 0
VREF  VCM  0 {vcm}
VCMI  VCMI 0 {vcm_in}
IBIAS IBIAS 0 20u
VPHI1 PHI1 0 {vdd}
VPHI2 PHI2 0 0

* loads and common-mode ties
CLP VOUTP 0    1p
CLN VOUTN 0    1p
RTP VOUTP VCMS 1G
RTN VOUTN VCMS 1G

* unity-gain differential feedback with the loop-gain probe
Ed     FB   0    VOUTP VOUTN 1
Vprobe FBX  FB   dc 0 ac 1
Iprobe 0    FBX  dc 0 ac 0
Ep     VINP VCMI FBX 0 -0.5
En     VINN VCMI FBX 0 0.5

.control
set num_threads=1

* operating point
op
let vout_diff = v(voutp) - v(voutn)
set op_plot = $curplot

* loop gain at 1 Hz, voltage then current injection
alter Vprobe acmag=1
alter Iprobe acmag=0
ac lin 1 1 1
let tv = -v(fb)/v(fbx)
set voltage_plot = $curplot
alter Vprobe acmag=0
alter Iprobe acmag=1
ac lin 1 1 1
let il = i(vprobe)
let t = 1/(1/(1 + {$voltage_plot}.tv) + (1 - il)/(1 - 2*il)) - 1
let gain = mag(t)

* offset referred to the input, V(VOUTP) - V(VOUTN) times (1 + |T|) / |T|
let vos_mv = {$op_plot}.vout_diff * (1 + gain) / gain * 1e3
print vos_mv
.endc
.end
