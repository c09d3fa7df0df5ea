fc_sg13_levels_op: levels of the SG13G2 folded-cascode core, one corner
* ----------------------------------------------------------------------------
* fc_sg13_levels_op.sp  SG13G2 study core: levels and ranges
* ----------------------------------------------------------------------------

* Run from a folder holding the kit's ngspice .spiceinit, with PDK_ROOT set and
* PDK=ihp-sg13g2. The corner is the .lib line (mos_tt, mos_ss, mos_ff).
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2 vcm = 0.66 vcm_in = 0.14

* ---- supplies and levels ----------------------------------------------------
VDD   VDD   0  {vdd}
VSS   VSS   0  0
VREF  VCM   0  {vcm}
VINP  VINP  0  {vcm_in}
VINN  VINN  0  {vcm_in}

* ---- ideal bias currents into diodes ----------------------------------------
IB7   PB7   0  69u
IBT   PBT   0  138u
IBG   PBG   0  10u
IPC   PC    0  50u
ITC   TC    0  50u
XMB7  PB7   PB7  VDD  VDD  sg13_lv_pmos w=810u l=1.5u ng=162
XMBT  PBT   PBT  VDD  VDD  sg13_lv_pmos w=720u l=2u   ng=144
XMBG  PBG   PBG  VDD  VDD  sg13_lv_pmos w=14.6u l=2u  ng=4
XMPC  PC    PC   VDD  VDD  sg13_lv_pmos w=10u  l=0.35u ng=2
XMTC  TC    TC   VDD  VDD  sg13_lv_pmos w=5.8u l=0.5u ng=2

* ---- tail and input pair ----------------------------------------------------
XMT1  TS    PBT  VDD  VDD  sg13_lv_pmos w=720u l=2u    ng=144
XMT2  TAIL  TC   TS   VDD  sg13_lv_pmos w=270u l=0.5u  ng=54
XM1   X1    VINP TAIL TAIL sg13_lv_pmos w=220u l=0.35u ng=44
XM2   X2    VINN TAIL TAIL sg13_lv_pmos w=220u l=0.35u ng=44

* ---- folding sinks and boosted NMOS cascodes --------------------------------
XM3   X1    NS   VSS  VSS  sg13_lv_nmos w=65u  l=1u    ng=14
XM4   X2    NS   VSS  VSS  sg13_lv_nmos w=65u  l=1u    ng=14
XM5   VOUTN G5   X1   VSS  sg13_lv_nmos w=79u  l=0.5u  ng=16
XM6   VOUTP G6   X2   VSS  sg13_lv_nmos w=79u  l=0.5u  ng=16
XMG5  G5    X1   VSS  VSS  sg13_lv_nmos w=20u  l=1u    ng=4
XMG6  G6    X2   VSS  VSS  sg13_lv_nmos w=20u  l=1u    ng=4
XMGL5 G5    PBG  VDD  VDD  sg13_lv_pmos w=14.6u l=2u   ng=4
XMGL6 G6    PBG  VDD  VDD  sg13_lv_pmos w=14.6u l=2u   ng=4

* ---- PMOS sources and cascodes, unboosted -----------------------------------
XM7   Y1    PB7  VDD  VDD  sg13_lv_pmos w=810u l=1.5u  ng=162
XM8   Y2    PB7  VDD  VDD  sg13_lv_pmos w=810u l=1.5u  ng=162
XM9   VOUTN PC   Y1   VDD  sg13_lv_pmos w=210u l=0.35u ng=42
XM10  VOUTP PC   Y2   VDD  sg13_lv_pmos w=210u l=0.35u ng=42

* ---- load and ideal common-mode loop ----------------------------------------
* The sink gate follows the output common mode with a gain of 1000 in place of
* the CMFB. It is clamped to the supply: unclamped, the operating point settled
* with NS near -10 V and the sink current carried by gate-induced drain leakage.
CLP   VOUTP 0  1p
CLN   VOUTN 0  1p
BNS   NS    0  V = max(0, min(v(vdd), 0.4 + 1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))))

.control
set num_threads=1
op

* ---- node voltages ----------------------------------------------------------
let v_x1_v     = v(x1)
let v_y1_v     = v(y1)
let v_g5_v     = v(g5)
let v_ts_v     = v(ts)
let v_tail_v   = v(tail)
let v_pc_v     = v(pc)
let v_ns_v     = v(ns)
let v_out_cm_v = (v(voutp) + v(voutn)) / 2
print v_x1_v v_y1_v v_g5_v v_ts_v v_tail_v v_pc_v v_ns_v v_out_cm_v

* ---- devices ----------------------------------------------------------------
let vdsat_m1  = abs(@n.xm1.nsg13_lv_pmos[vdss])
let vth_m1    = abs(@n.xm1.nsg13_lv_pmos[vth])
let vdsat_mt1 = abs(@n.xmt1.nsg13_lv_pmos[vdss])
let vdsat_mt2 = abs(@n.xmt2.nsg13_lv_pmos[vdss])
let vdsat_m3  = abs(@n.xm3.nsg13_lv_nmos[vdss])
let vdsat_m5  = abs(@n.xm5.nsg13_lv_nmos[vdss])
let vdsat_m7  = abs(@n.xm7.nsg13_lv_pmos[vdss])
let vdsat_m9  = abs(@n.xm9.nsg13_lv_pmos[vdss])
let vdsat_mgl = abs(@n.xmgl5.nsg13_lv_pmos[vdss])
let id_m1     = abs(@n.xm1.nsg13_lv_pmos[ids])
let id_m3     = abs(@n.xm3.nsg13_lv_nmos[ids])
let id_m7     = abs(@n.xm7.nsg13_lv_pmos[ids])
let id_mg5    = abs(@n.xmg5.nsg13_lv_nmos[ids])
let vgs_m1    = v(tail) - v(vinp)
print vdsat_m1 vth_m1 vgs_m1 vdsat_mt1 vdsat_mt2 vdsat_m3 vdsat_m5 vdsat_m7 vdsat_m9
print id_m1 id_m3 id_m7 id_mg5

* ---- saturation margins -----------------------------------------------------
let margin_m1_v  = v(tail) - v(x1) - vdsat_m1
let margin_mt1_v = v(vdd) - v(ts) - vdsat_mt1
let margin_mt2_v = v(ts) - v(tail) - vdsat_mt2
let margin_m3_v  = v(x1) - vdsat_m3
let margin_m5_v  = v(voutn) - v(x1) - vdsat_m5
let margin_m7_v  = v(vdd) - v(y1) - vdsat_m7
let margin_m9_v  = v(y1) - v(voutn) - vdsat_m9
let margin_mgl_v = v(vdd) - v(g5) - vdsat_mgl
print margin_m1_v margin_mt1_v margin_mt2_v margin_m3_v
print margin_m5_v margin_m7_v margin_m9_v margin_mgl_v

* ---- output range about VCM -------------------------------------------------
let out_low_v   = v(x1) + vdsat_m5
let out_high_v  = v(y1) - vdsat_m9
let room_down_v = v(vcm) - out_low_v
let room_up_v   = out_high_v - v(vcm)
print out_low_v out_high_v room_down_v room_up_v

* ---- input range about VCM_IN -----------------------------------------------
let in_low_v      = v(x1) - vth_m1
let in_high_v     = v(ts) - vdsat_mt2 - vgs_m1
let in_margin_lo  = v(vinp) - in_low_v
let in_margin_hi  = in_high_v - v(vinp)
print in_low_v in_high_v in_margin_lo in_margin_hi

* ---- intrinsic gains and the gain of the operating point --------------------
let gm1  = @n.xm1.nsg13_lv_pmos[gm]
let gds1 = @n.xm1.nsg13_lv_pmos[gds]
let gds3 = @n.xm3.nsg13_lv_nmos[gds]
let gm5  = @n.xm5.nsg13_lv_nmos[gm]
let gmb5 = @n.xm5.nsg13_lv_nmos[gmb]
let gds5 = @n.xm5.nsg13_lv_nmos[gds]
let gds7 = @n.xm7.nsg13_lv_pmos[gds]
let gm9  = @n.xm9.nsg13_lv_pmos[gm]
let gmb9 = @n.xm9.nsg13_lv_pmos[gmb]
let gds9 = @n.xm9.nsg13_lv_pmos[gds]
let gmg  = @n.xmg5.nsg13_lv_nmos[gm]
let gdsg = @n.xmg5.nsg13_lv_nmos[gds]
let gdsl = @n.xmgl5.nsg13_lv_pmos[gds]
let gmgds_m1  = gm1 / gds1
let gmgds_m3  = @n.xm3.nsg13_lv_nmos[gm] / gds3
let gmgds_m5  = gm5 / gds5
let gmgds_m7  = @n.xm7.nsg13_lv_pmos[gm] / gds7
let gmgds_m9  = gm9 / gds9
let booster_gain = gmg / (gdsg + gdsl)
let rs   = 1 / (gds1 + gds3)
let ron  = 1 / gds5 + rs * (1 + ((1 + booster_gain) * gm5 + gmb5) / gds5)
let rop  = 1 / gds9 + (1 / gds7) * (1 + (gm9 + gmb9) / gds9)
let gain_op_db = 20 * log10(gm1 * ron * rop / (ron + rop))
let ron_db = 20 * log10(gm1 * ron)
let rop_db = 20 * log10(gm1 * rop)
print gmgds_m1 gmgds_m3 gmgds_m5 gmgds_m7 gmgds_m9 booster_gain
print ron_db rop_db gain_op_db
.endc
.end
