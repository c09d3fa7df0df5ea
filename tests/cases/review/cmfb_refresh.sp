cmfb_refresh: output common mode restored by the clocked CMFB
* ----------------------------------------------------------------------------
* cmfb_refresh.sp   CMFB refresh after the ties are lifted
* ----------------------------------------------------------------------------

* Run from a folder holding build/sky130/netlist and the kit's ngspice spinit as
* .spiceinit. Without its compatibility mode hsa the multi-finger devices come
* out 3 to 4 % off in drain current.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sky130/netlist/fc_ota.spice
.include build/sky130/netlist/levels.spice
.param vdd = 1.8

* ---- amplifier in unity-gain differential feedback --------------------------
Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

VDD   VDD   0  {vdd}
VSS   VSS   0  0
VREF  VCM   0  {vcm}
VCMI  VCMI  0  {vcm_in}
IBIAS IBIAS 0  20u

CLP   VOUTP 0  1p
CLN   VOUTN 0  1p

Ed    FB    0     VOUTP VOUTN  1
Ep    VINP  VCMI  FB    0     -0.5
En    VINN  VCMI  FB    0      0.5

* ---- clocks, 1 MHz ----------------------------------------------------------
* PHI1 is high at the operating point, as in the ac bench. 1 ns edges leave
* 5 ns between the phases.
VPHI1 PHI1  0  PULSE(1.8 0   490n 1n 1n 508n 1u)
VPHI2 PHI2  0  PULSE(0   1.8 496n 1n 1n 496n 1u)

* ---- ties, closed for the operating point only ------------------------------
RTP   VOUTP TP    1G
RTN   VOUTN TN    1G
STP   TP    VCMS  TIE  0  bench_switch
STN   TN    VCMS  TIE  0  bench_switch
VTIE  TIE   0     PWL(0 1 10p 0)

* ---- displacement of VCMS ---------------------------------------------------
* The switch closes for 0.1 ns at 100 ns, in the first PHI1, onto VSHIFT. It
* is kept this short so that VCMS steps before the common-mode loop can move
* the outputs. The control block sets VSHIFT to the operating value of VCMS
* plus or minus 0.2 V.
SD     VCMS  VS    SHIFT 0  bench_switch
VSHIFT VS    0     {vcm}
VSEL   SHIFT 0     PWL(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)

.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1

* ---- operating point --------------------------------------------------------
op
let vcm_err_op_mv = ((v(voutp) + v(voutn))/2 - v(vcm))*1e3
let vcms_up   = v(vcms) + 0.2
let vcms_down = v(vcms) - 0.2
let vcms_op_v = v(vcms)
print vcms_op_v vcm_err_op_mv
set vcms_up   = "$&vcms_up"
set vcms_down = "$&vcms_down"

* ---- clocked, then held; VCMS raised, then lowered ---------------------------
* Held means PHI1 high and PHI2 low throughout, the dead refresh. The error is
* read late in PHI1, 0, 5, 10 and 20 periods after the displacement, and the
* clocked runs also give the time from the displacement to within 50 mV of VCM.
foreach held 0 1
  if $held eq 1
    alter @vphi1[pulse] = [ 1.8 1.8 490n 1n 1n 508n 1u ]
    alter @vphi2[pulse] = [ 0   0   496n 1n 1n 496n 1u ]
    set clock = held
  else
    set clock = clocked
  end
  foreach sign 1 -1
    if $sign eq 1
      alter vshift dc = $vcms_up
      set run = {$clock}_up
    else
      alter vshift dc = $vcms_down
      set run = {$clock}_down
    end
    tran 1n 20.5u 0 5n
    let cm_mv = ((v(voutp) + v(voutn))/2 - v(vcm))*1e3
    meas tran e0  find cm_mv at=0.48u
    meas tran e5  find cm_mv at=5.48u
    meas tran e10 find cm_mv at=10.48u
    meas tran e20 find cm_mv at=20.48u
    let vcm_err_{$run}_0clk_mv  = e0
    let vcm_err_{$run}_5clk_mv  = e5
    let vcm_err_{$run}_10clk_mv = e10
    let vcm_err_{$run}_20clk_mv = e20
    print vcm_err_{$run}_0clk_mv vcm_err_{$run}_5clk_mv
    print vcm_err_{$run}_10clk_mv vcm_err_{$run}_20clk_mv
    if $held eq 0
      meas tran t50 when cm_mv=-50*$sign cross=last
      let vcm_in_50mv_{$run}_us = (t50 - 100n)*1e6
      print vcm_in_50mv_{$run}_us
    end
  end
end
.endc
.end
