step: 0.5 V output step of the first integrator (Figure 5-3), after a displaced VCMS
* ----------------------------------------------------------------------------
* step.sp       integrator settling, settled common-mode error
* ----------------------------------------------------------------------------

Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota

* ---- supplies and levels ---------------------------------------------------
VDD   VDD   0  {vdd}
VSS   VSS   0  0
VREF  VCM   0  {vcm}
VCMI  VCMI  0  {vcm_in}
IBIAS IBIAS 0  20u

* ---- clocks ----------------------------------------------------------------
* Q1 and Q2 drive the bench switches at 1.8 V on every kit, PHI1 and PHI2 the block's
* CMFB between 0 and its supply.
VQ1   Q1    0  PULSE(1.8 0   1.09u 1n 1n 1.108u 2.2u)
VQ2   Q2    0  PULSE(0   1.8 1.1u  1n 1n 1.088u 2.2u)
VPHI1 PHI1  0  PULSE({vdd} 0   1.09u 1n 1n 1.108u 2.2u)
VPHI2 PHI2  0  PULSE(0   {vdd} 1.1u  1n 1n 1.088u 2.2u)

* ---- input: zero, +-0.25 V per side from 10.993 us, zero from 13.193 us ----
* The input returns to zero after the step's phi2, so the later periods integrate
* nothing: the output holds the step while the common-mode refresh goes on.
VSGN  SGN   0  1
VSTEP STEP  0  PWL(0 0 10.993u 0 10.994u 1 13.193u 1 13.194u 0)
BINP  INP   0  V = v(vcmi) + 0.25*v(step)*v(sgn)
BINN  INN   0  V = v(vcmi) - 0.25*v(step)*v(sgn)

* ---- integrator ------------------------------------------------------------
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

* ---- start-up feedback and ties, opened after the operating point ----------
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

* ---- displacement of VCMS --------------------------------------------------
SD     VCMS  VS    SHIFT 0  bench_tie
VSHIFT VS    0     {vcm}
VSEL   SHIFT 0     PWL(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)

.model bench_sw  sw vt=0.9 vh=0 ron=100 roff=1e12
.model bench_tie sw vt=0.5 vh=0 ron=1   roff=1e15

.control
set num_threads=1

* VCMS displaced 0.2 V up for the rising step, down for the falling one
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
  tran 0.2n 24.19u 0 0.5n

  * value the step must reach: the output before it plus the sampled input
  let vd = v(voutp) - v(voutn)
  let cm_mv = ((v(voutp) + v(voutn))/2 - v(vcm))*1e3
  meas tran before find vd at=12.09u
  meas tran cm_before find cm_mv at=12.09u
  let target = before + 0.5*$sign
  let e = abs(vd - target)
  wrdata step_{$sign}.txt cm_mv v(vcms) vd

  * warm-up, then the error 30 ns after the edge and the settling to 0.1 %
  meas tran e30 find e at=12.13u
  meas tran e_end find e at=13.185u
  * The common-mode error is read after settling: at the end of the eleventh phi2
  * after the displacement (24.185 us). C2 enters each phi2 empty and shares the
  * charge of C1 with it; C2/C1 = 1, so each refresh leaves half the residue, and
  * eleven leave under 0.3 mV of the 0.3 V the displacement puts on the output.
  meas tran cm_end find cm_mv at=24.185u
  let vcm_warmup_mv = abs(cm_before)
  let err_30ns_mv = e30*1e3
  let vcm_err_mv = abs(cm_end)
  let final_err_mv = e_end*1e3
  print vcm_warmup_mv
  print err_30ns_mv
  print vcm_err_mv
  print final_err_mv

  * a sign that fails its warm-up or its band still prints settle_ns, as the whole
  * phi2 length, so the settling row sees both signs
  let settle_ns = 1088
  if vcm_warmup_mv gt 50
    echo "warm-up failed: output common mode more than 50 mV from VCM after five periods"
  else
    if e_end lt 0.5m
      meas tran t_settle when e=0.5m cross=last from=12.1u to=13.185u
      let settle_ns = (t_settle - 12.1u)*1e9
    else
      echo "not settled: the output ends phi2 more than 0.5 mV from the value the step must reach"
    end
  end
  print settle_ns
end
.endc
.end
