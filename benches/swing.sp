swing: differential output range over which the DC loop gain stays at or above 66 dB
* ----------------------------------------------------------------------------
* swing.sp      output range at the 66 dB gain edge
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

* unity-gain differential feedback, the probe's DC value sets the output
Ed     FB   0    VOUTP VOUTN 1
Vprobe FBX  FB   dc 0 ac 1
Iprobe 0    FBX  dc 0 ac 0
Ep     VINP VCMI FBX 0 -0.5
En     VINN VCMI FBX 0 0.5

.control
set num_threads=1
set scratch = $curplot
let points   = 71
let first_v  = -1.75
let step_v   = 0.05
let vd       = vector(points)
let gain_db  = vector(points)

* sweep of the probe's DC value
* Write each point's results into the first plot and destroy the others before the next
* point, since every op and ac opens a plot of its own.
let k = 0
while k < points
  let probe_v = first_v + k * step_v
  alter Vprobe dc = $&probe_v
  op
  let {$scratch}.vd[{$scratch}.k] = v(voutp) - v(voutn)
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
  let {$scratch}.gain_db[{$scratch}.k] = db(t)
  setplot $scratch
  destroy all
  let k = k + 1
end

* edges of the range
let limit_db = 66
let points = length(vd)
let centre = 0
let k = 1
while k < points
  if abs(vd[k]) < abs(vd[centre])
    let centre = k
  end
  let k = k + 1
end
let gain_zero_db = gain_db[centre]
print gain_zero_db
if gain_zero_db < limit_db
  echo "swing: the gain nearest zero output is below the limit, no range"
  let vpp_diff_v = 0
  print vpp_diff_v
else
  let edges = vector(2) * 0
  let found = vector(2) * 0
  let side = 0
  while side < 2
    let direction = 2 * side - 1
    let k = centre
    let inside = 1
    while inside
      let next = k + direction
      if next < 0 or next >= points
        let inside = 0
      else
        if gain_db[next] < limit_db
          let share = (gain_db[k] - limit_db) / (gain_db[k] - gain_db[next])
          let edges[side] = vd[k] + share * (vd[next] - vd[k])
          let found[side] = 1
          let inside = 0
        else
          let k = next
        end
      end
    end
    let side = side + 1
  end
  if found[0] and found[1]
    let swing_low_v  = vecmin(edges)
    let swing_high_v = vecmax(edges)
    let vpp_diff_v   = swing_high_v - swing_low_v
    print swing_low_v
    print swing_high_v
    print vpp_diff_v
  else
    echo "swing: the gain stays above the limit to an end of the sweep, no edge there"
  end
end
.endc
.end
