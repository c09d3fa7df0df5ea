levels_op: output and input range of fc_ota at one corner
* ----------------------------------------------------------------------------
* levels_op.sp      operating point and range figures, one corner
* ----------------------------------------------------------------------------

* Run from a folder holding build/sky130/netlist and the kit's ngspice spinit as
* .spiceinit. Without its compatibility mode hsa the multi-finger devices come
* out 3 to 4 % off in drain current.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sky130/netlist/fc_ota.spice
.include build/sky130/netlist/levels.spice
.param vdd = 1.8

* ---- amplifier as in the ac bench ------------------------------------------
Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

VDD   VDD   0  {vdd}
VSS   VSS   0  0
VREF  VCM   0  {vcm}
VCMI  VCMI  0  {vcm_in}
IBIAS IBIAS 0  20u
VPHI1 PHI1  0  {vdd}
VPHI2 PHI2  0  0

CLP   VOUTP 0  1p
CLN   VOUTN 0  1p
RTP   VOUTP VCMS  1G
RTN   VOUTN VCMS  1G

Ed    FB    0     VOUTP VOUTN  1
Ep    VINP  VCMI  FB    0     -0.5
En    VINN  VCMI  FB    0      0.5

.control
set num_threads=1
op

* ---- node voltages ----------------------------------------------------------
let v_x1_v    = v(xdut.x1)
let v_y1_v    = v(xdut.y1)
let v_ts_v    = v(xdut.ts)
let v_tail_v  = v(xdut.tail)
let v_g5_v    = v(xdut.g5)
let v_pc_v    = v(xdut.pc)
let v_ns_v    = v(xdut.ns)
let v_out_cm_v = (v(voutp) + v(voutn))/2
print v_x1_v v_y1_v v_ts_v v_tail_v
print v_g5_v v_pc_v v_ns_v v_out_cm_v

* ---- devices ----------------------------------------------------------------
let vdsat_m1  = abs(@m.xdut.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds_m1    = abs(@m.xdut.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vgs_m1    = abs(@m.xdut.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
let vth_m1    = abs(@m.xdut.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vdsat_mt2 = abs(@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mt2   = abs(@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vds])
let vdsat_m3  = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let vds_m3    = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds])
let vdsat_m5  = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let vds_m5    = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds])
let vdsat_m7  = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let vds_m7    = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds])
let vdsat_m9  = abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8[vdsat])
let vds_m9    = abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mg5 = abs(@m.xdut.xmg5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mg5   = abs(@m.xdut.xmg5.msky130_fd_pr__nfet_01v8_lvt[vds])
let vgs_mg5   = abs(@m.xdut.xmg5.msky130_fd_pr__nfet_01v8_lvt[vgs])

let margin_m1_v  = vds_m1  - vdsat_m1
let margin_mt2_v = vds_mt2 - vdsat_mt2
let margin_m3_v  = vds_m3  - vdsat_m3
let margin_m5_v  = vds_m5  - vdsat_m5
let margin_m7_v  = vds_m7  - vdsat_m7
let margin_m9_v  = vds_m9  - vdsat_m9
let margin_mg5_v = vds_mg5 - vdsat_mg5
print vdsat_m1 vgs_m1 vth_m1 vdsat_mt2 vdsat_m5 vdsat_m9 vgs_mg5
print margin_m1_v margin_mt2_v margin_m3_v margin_m5_v
print margin_m7_v margin_m9_v margin_mg5_v

* ---- output range about VCM -------------------------------------------------
let out_low_v   = v(xdut.x1) + vdsat_m5
let out_high_v  = v(xdut.y1) - vdsat_m9
let room_down_v = v(vcm) - out_low_v
let room_up_v   = out_high_v - v(vcm)
print out_low_v out_high_v room_down_v room_up_v

* ---- input range about VCM_IN -----------------------------------------------
let in_high_v      = v(xdut.ts) - vdsat_mt2 - vgs_m1
let in_low_v       = v(xdut.x1) - vth_m1
let vcm_in_inside  = (v(vcmi) gt in_low_v) and (v(vcmi) lt in_high_v)
print in_low_v in_high_v vcm_in_inside
.endc
.end
