op: folding node levels and room below VCM
* ----------------------------------------------------------------------------
* op.sp         folding node, sink source, room below VCM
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

* unity-gain differential feedback
Ed   FB   0    VOUTP VOUTN 1
Ep   VINP VCMI FB    0     -0.5
En   VINN VCMI FB    0      0.5

.control
set num_threads=1
save all @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]
op
let x1_v = v(xdut.x1)
let vdsat5_v = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat3_v = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let id3_ua = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]*1e6
let gm3_ms = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]*1e3
let vds3_v = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]
let room_below_v = v(vcm) - x1_v - vdsat5_v
let vcm_out_v = (v(voutp) + v(voutn))/2
print x1_v vds3_v vdsat5_v vdsat3_v id3_ua gm3_ms room_below_v vcm_out_v
.endc
.end
