ktc: kT/C noise of the first integrator's switched network (Figure 5-3), ideal amplifier
* ----------------------------------------------------------------------------
* ktc.sp        kT/C of the sampling switches, .noise and trnoise
* ----------------------------------------------------------------------------

.param cs      = 1p
.param ci      = 1p
.param ron     = 100
.param period  = 4n
.param samples = 1000
.param nt      = 5p
.param gain    = 1e5

* Phases of 1.6 ns hold eight time constants of two closed switches and Cs (200 ps), so
* successive samples correlate by under 0.1 %. NT, a fortieth of that time constant, lowers
* the sampled rms by 0.6 % as trnoise interpolates between its samples.
.param phase   = {0.4*period}
.csparam ron     = {ron}
.csparam period  = {period}
.csparam samples = {samples}
.csparam nt      = {nt}
.temp 27

* ---- levels (of no consequence for the noise) -------------------------------
VCMI  VCMI 0  0.5
VREF  VCM  0  1.0

* ---- clocks ----------------------------------------------------------------
* Each period starts in the gap after phi1, where the samples are taken: phi2 from 0.05
* to 0.45 of the period, phi1 from 0.55 to 0.95.
VQ1   Q1   0  dc 0 PULSE(0 1.8 {0.55*period} 10p 10p {phase} {period})
VQ2   Q2   0  dc 0 PULSE(0 1.8 {0.05*period} 10p 10p {phase} {period})

* ---- integrator, input held at VCMI ----------------------------------------
* Each switch has a trnoise source in series, its amplitude set by the control block.
S1P   LP   N1P   Q1 0 ktc_phi1
V1P   N1P  VCMI  dc 0 trnoise(0 {nt} 0 0)
S2P   LP   N2P   Q2 0 ktc_phi2
V2P   N2P  VCMI  dc 0 trnoise(0 {nt} 0 0)
S3P   RP   N3P   Q1 0 ktc_phi1
V3P   N3P  VCMI  dc 0 trnoise(0 {nt} 0 0)
S4P   RP   N4P   Q2 0 ktc_phi2
V4P   N4P  VINN  dc 0 trnoise(0 {nt} 0 0)
VXP   LP   XP    dc 0
CSP   XP   RP    {cs}
CIP   VINN VOUTP {ci}

S1N   LN   N1N   Q1 0 ktc_phi1
V1N   N1N  VCMI  dc 0 trnoise(0 {nt} 0 0)
S2N   LN   N2N   Q2 0 ktc_phi2
V2N   N2N  VCMI  dc 0 trnoise(0 {nt} 0 0)
S3N   RN   N3N   Q1 0 ktc_phi1
V3N   N3N  VCMI  dc 0 trnoise(0 {nt} 0 0)
S4N   RN   N4N   Q2 0 ktc_phi2
V4N   N4N  VINP  dc 0 trnoise(0 {nt} 0 0)
VXN   LN   XN    dc 0
CSN   XN   RN    {cs}
CIN   VINP VOUTN {ci}

CLP   VOUTP 0    1p
CLN   VOUTN 0    1p

* ---- amplifier: differential gain, output common mode at VCM ----------------
EOP   VOUTP VCM  VINP VINN {gain/2}
EON   VOUTN VCM  VINN VINP {gain/2}

* ---- differential voltage on Cs --------------------------------------------
ECP   DP   0     LP RP 1
ECN   DP   CSD   LN RN 1

* ---- one closed switch alone, for its noise density ------------------------
IPR   SWA  0     dc 0 ac 1
SPR   SWA  0     Q1 0 ktc_phi1

.model ktc_phi1 sw vt=0.9 vh=0 ron={ron} roff=1e12
.model ktc_phi2 sw vt=0.9 vh=0 ron={ron} roff=1e12

.control
set num_threads=1
* a fixed seed, although trnoise in ngspice 45 differs in every run whatever the seed
set rndseed=1

* ngspice 45 loads a switch at its off resistance in .ac and .noise whatever its control
* voltage, so each phase's closed switches get roff = ron for their noise run.

* phi1: density of one switch, then the differential voltage on Cs
* From 100 kHz to 10 THz the integrals of the 800 MHz pole miss under 0.1 %.
alter vq1 dc = 1.8
alter vq2 dc = 0
altermod ktc_phi1 roff = $&ron
noise v(swa) ipr lin 1 1meg 1meg
let ktc_density = onoise_spectrum^2
print ktc_density
set density = "$&ktc_density"
noise v(csd) ipr dec 20 100k 10t
let ktc_cs_var = onoise_total^2
print ktc_cs_var

* phi2: the differential output
altermod ktc_phi1 roff = 1e12
altermod ktc_phi2 roff = $&ron
alter vq1 dc = 0
alter vq2 dc = 1.8
noise v(voutp,voutn) ipr dec 20 100k 10t
let ktc_out2_var = onoise_total^2
print ktc_out2_var

* charge gain from a differential voltage on Cs to the output
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 180
ac lin 1 1k 1k
let ktc_charge_gain = mag(v(voutp,voutn))
print ktc_charge_gain
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
altermod ktc_phi2 roff = 1e12
alter vq2 dc = 0

* trnoise of one-sided density S: samples of rms sqrt(S/(2 nt)) every nt
let ktc_na = sqrt($density/(2*nt))
print ktc_na
set amplitude = "$&ktc_na"
alter @v1p[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v2p[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v3p[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v4p[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v1n[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v2n[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v3n[trnoise] = [ $amplitude $&nt 0 0 ]
alter @v4n[trnoise] = [ $amplitude $&nt 0 0 ]

* one output row per period, in the gap after phi1
* Integrate by gear, as the trapezoidal rule takes some 30 Newton iterations per time point
* at this network's trnoise breakpoints in ngspice 45, and gear two.
let ktc_samples = samples
let ktc_period = period
print ktc_samples
print ktc_period
let tstop = (samples + 1)*period
option interp method=gear
tran $&period $&tstop
let vcs = v(lp) - v(rp) - v(ln) + v(rn)
let vout = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
wrdata ktc_samples.txt vcs vout
.endc
.end
