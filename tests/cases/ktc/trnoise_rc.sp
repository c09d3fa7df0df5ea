trnoise_rc: trnoise through one RC pole against its hand variance
* ----------------------------------------------------------------------------
* trnoise_rc.sp trnoise density through an RC low-pass
* ----------------------------------------------------------------------------

* 4 us is 4000 time constants of 1 ns
.param na = 1m
.param nt = 5p
.param r  = 1k
.param c  = 1p

VN  IN  0   dc 0 trnoise({na} {nt} 0 0)
R1  IN  OUT {r}
C1  OUT 0   {c}

.control
set num_threads=1
tran 1n 4u
meas tran rc_rms rms v(out) from=10n to=4u
let rc_rms_uv = rc_rms*1e6
print rc_rms_uv
.endc
.end
