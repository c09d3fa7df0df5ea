step: 0.5 V output step of the first integrator (Figure 5-3), after a displaced VCMS
* ----------------------------------------------------------------------------
* step.sp       integrator settling, common-mode refresh
* ----------------------------------------------------------------------------

* settle_ns      time from the rising edge of the step's phi2 after which the differential
*                output stays within 0.1 % of the step (0.5 mV) of the value the step must
*                reach: the output held before the step plus (Cs/Ci) times the sampled input
* err_30ns_mv    distance from that value 30 ns after the same edge, in mV
* vcm_err_mv     output common mode less VCM at the end of the step's phi2, magnitude, in mV
*
* Integrator: parasitic-insensitive, Cs = Ci = 1 pF per side, 1 pF load on each output, ideal
* switches of 100 ohm. Clock period 2.2 us: phi1 high to 1.09 us, phi2 high from 1.1 to
* 2.189 us (1.088 us), 1 ns edges. The bench switches run from clocks Q1, Q2 of 1.8 V
* against their 0.9 V threshold on every kit; the block's own CMFB clocks PHI1 and PHI2
* are driven by sources of their own with the same timing, swinging between 0 and the
* block's supply.
* Start: the operating point has the amplifier in the ac bench's unity-gain feedback through
* bench switches and the 1 G-ohm ties from each output to VCMS. The ties open at 10 ps, the
* feedback at 50 ns, and at 100 ns VCMS is pulled for 0.1 ns to its operating value plus
* 0.2 V (first run) or minus 0.2 V (second run). Five warm-up periods follow with no input.
* The warm-up must bring the output common mode within 50 mV of VCM by the end of the sixth
* phi1, else the run prints no figure. That phi1 samples 0.25 V (first run) or -0.25 V
* (second run) on each side, a 0.5 V differential input, and the sixth phi2 (12.1 to
* 13.189 us) gives the step.

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

VDD   VDD   0  {vdd}
VSS   VSS   0  0
VREF  VCM   0  {vcm}
VCMI  VCMI  0  {vcm_in}
IBIAS IBIAS 0  20u

* ---- clocks -----------------------------------------------------------------
VQ1   Q1    0  PULSE(1.8 0   1.09u 1n 1n 1.108u 2.2u)
VQ2   Q2    0  PULSE(0   1.8 1.1u  1n 1n 1.088u 2.2u)
VPHI1 PHI1  0  PULSE({vdd} 0   1.09u 1n 1n 1.108u 2.2u)
VPHI2 PHI2  0  PULSE(0   {vdd} 1.1u  1n 1n 1.088u 2.2u)

* ---- input: zero, then +-0.25 V per side from 10.993 us -----------------------
VSGN  SGN   0  1
VSTEP STEP  0  PWL(0 0 10.993u 0 10.994u 1)
BINP  INP   0  V = v(vcmi) + 0.25*v(step)*v(sgn)
BINN  INN   0  V = v(vcmi) - 0.25*v(step)*v(sgn)

* ---- integrator --------------------------------------------------------------
S1P   LP    INP   Q1 0 bench_sw
S2P   LP    VCMI  Q2 0 bench_sw
S3P   RP    VCMI  Q1 0 bench_sw
S4P   RP    VINN  Q2 0 bench_sw
CSP   LP    RP    1p
CIP   VINN  VOUTP 1p
S1N   LN    INN   Q1 0 bench_sw
S2N   LN    VCMI  Q2 0 bench_sw
S3N   RN    VCMI  Q1 0 bench_sw
S4N   RN    VINP  Q2 0 bench_sw
CSN   LN    RN    1p
CIN   VINP  VOUTN 1p
CLP   VOUTP 0     1p
CLN   VOUTN 0     1p

* ---- start-up feedback and ties, opened after the operating point -------------
Ed    FB    0     VOUTP VOUTN  1
Ep    EP    VCMI  FB    0     -0.5
En    EN    VCMI  FB    0      0.5
SRP   VINP  EP    RST  0  bench_tie
SRN   VINN  EN    RST  0  bench_tie
VRST  RST   0     PWL(0 1 50n 1 50.01n 0)
RTP   VOUTP TP    1G
RTN   VOUTN TN    1G
STP   TP    VCMS  TIE  0  bench_tie
STN   TN    VCMS  TIE  0  bench_tie
VTIE  TIE   0     PWL(0 1 10p 0)

* ---- displacement of VCMS -----------------------------------------------------
SD     VCMS  VS    SHIFT 0  bench_tie
VSHIFT VS    0     {vcm}
VSEL   SHIFT 0     PWL(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)

.model bench_sw  sw vt=0.9 vh=0 ron=100 roff=1e12
.model bench_tie sw vt=0.5 vh=0 ron=1   roff=1e15

.control
set num_threads=1
op
let up = v(vcms) + 0.2
let down = v(vcms) - 0.2
set shift_up = "$&up"
set shift_down = "$&down"

foreach sign 1 -1
  alter vsgn dc = $sign
  if $sign eq 1
    alter vshift dc = $shift_up
  else
    alter vshift dc = $shift_down
  end
  tran 0.2n 13.19u 0 0.5n
  let vd = v(voutp) - v(voutn)
  let cm_mv = ((v(voutp) + v(voutn))/2 - v(vcm))*1e3
  meas tran before find vd at=12.09u
  meas tran cm_before find cm_mv at=12.09u
  let target = before + 0.5*$sign
  let e = abs(vd - target)
  wrdata step_{$sign}.txt cm_mv v(vcms) vd
  let vcm_warmup_mv = abs(cm_before)
  print vcm_warmup_mv
  if vcm_warmup_mv gt 50
    echo "warm-up failed: output common mode more than 50 mV from VCM after five periods"
  else
    meas tran e30 find e at=12.13u
    meas tran e_end find e at=13.185u
    meas tran cm_end find cm_mv at=13.185u
    let err_30ns_mv = e30*1e3
    let vcm_err_mv = abs(cm_end)
    print err_30ns_mv
    print vcm_err_mv
    if e_end lt 0.5m
      meas tran t_settle when e=0.5m cross=last from=12.1u to=13.185u
      let settle_ns = (t_settle - 12.1u)*1e9
      print settle_ns
    else
      let final_err_mv = e_end*1e3
      print final_err_mv
      echo "not settled: the output ends phi2 more than 0.5 mV from the value the step must reach"
    end
  end
end
.endc
.end
