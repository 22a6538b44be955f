* betaref drift sweep: VREF and the supply current from -40 to 125 C in 5 C steps, then the box method.
* Two sweeps leave 25 C, up and down, each step starting from the one before. In narrow bands of
* temperature ngspice can still return a state with the loop open (the top of R1 far from the gate of
* M3) or a VREF that is no running state (outside 0.1 to 2 V, or more than 10 % from the mean of the
* regulated steps), so every step is checked. Such a step is reached again by a sweep from 25 C (27 C
* for the steps near 25 C) in steps of 0.5 C or less, at its own temperature and then 0.05, 0.1 and
* 0.2 C to either side (VREF moves by microvolts over that), six such sweeps at most in one run, so
* that a part with no running state ends in minutes. A step that finds no regulated state is counted,
* and the sweep then prints 10000 ppm/C, as the start-up bench prints ten times its transient for a
* start that never settles.
.control
setplot const
let drift_temps = vector(34) * 5 - 40
let vref_t = vector(34)
let idd_t = vector(34)
let done_t = vector(34) * 0
compose drift_nudges values 0 0.05 -0.05 0.1 -0.1 0.2 -0.2
let drift_index = 0
let drift_step = 0
let drift_try = 0
let drift_temp = 25
let drift_points = 1
let drift_by = 1
let drift_last = 0
let drift_mean = 0
let unregulated_steps = 0
let drift_retries = 0
let drift_start = 25

dc temp 25 125 5
let const.drift_index = 0
while const.drift_index lt length(v(vref))
  let const.drift_step = 13 + const.drift_index
  if abs(v(xdut.vr1)[const.drift_index] - v(xdut.vgn)[const.drift_index]) lt 0.01 and v(xdut.vrs)[const.drift_index] gt 0.05 and v(vref)[const.drift_index] gt 0.1 and v(vref)[const.drift_index] lt 2
    let const.vref_t[const.drift_step] = v(vref)[const.drift_index]
    let const.idd_t[const.drift_step] = abs(i(vdd)[const.drift_index]) * 1e6
    let const.done_t[const.drift_step] = 1
  end
  let const.drift_index = const.drift_index + 1
end
dc temp 25 -40 -5
let const.drift_index = 0
while const.drift_index lt length(v(vref))
  let const.drift_step = 13 - const.drift_index
  if abs(v(xdut.vr1)[const.drift_index] - v(xdut.vgn)[const.drift_index]) lt 0.01 and v(xdut.vrs)[const.drift_index] gt 0.05 and v(vref)[const.drift_index] gt 0.1 and v(vref)[const.drift_index] lt 2
    let const.vref_t[const.drift_step] = v(vref)[const.drift_index]
    let const.idd_t[const.drift_step] = abs(i(vdd)[const.drift_index]) * 1e6
    let const.done_t[const.drift_step] = 1
  end
  let const.drift_index = const.drift_index + 1
end

* a step more than 10 % from the mean of the regulated steps came from a branch that is no running state
let const.drift_mean = mean(const.vref_t * const.done_t) / mean(const.done_t)
let const.drift_step = 0
while const.drift_step lt 34
  if abs(const.vref_t[const.drift_step] - const.drift_mean) gt 0.1 * const.drift_mean
    let const.done_t[const.drift_step] = 0
  end
  let const.drift_step = const.drift_step + 1
end

let const.drift_step = 0
while const.drift_step lt 34
  let const.drift_try = 0
  while const.done_t[const.drift_step] eq 0 and const.drift_try lt length(const.drift_nudges) and const.drift_retries lt 6
    let const.drift_temp = const.drift_temps[const.drift_step] + const.drift_nudges[const.drift_try]
    let const.drift_start = 25
    if abs(const.drift_temp - 25) lt 1
      let const.drift_start = 27
    end
    let const.drift_points = ceil(abs(const.drift_temp - const.drift_start) / 0.5 + 1e-9)
    let const.drift_by = (const.drift_temp - const.drift_start) / const.drift_points
    dc temp $&const.drift_start $&const.drift_temp $&const.drift_by
    let const.drift_last = length(v(vref)) - 1
    if abs(v(xdut.vr1)[const.drift_last] - v(xdut.vgn)[const.drift_last]) lt 0.01 and v(xdut.vrs)[const.drift_last] gt 0.05 and abs(v(vref)[const.drift_last] - const.drift_mean) lt 0.1 * const.drift_mean
      let const.vref_t[const.drift_step] = v(vref)[const.drift_last]
      let const.idd_t[const.drift_step] = abs(i(vdd)[const.drift_last]) * 1e6
      let const.done_t[const.drift_step] = 1
    end
    let const.drift_try = const.drift_try + 1
    let const.drift_retries = const.drift_retries + 1
  end
  if const.done_t[const.drift_step] eq 0
    echo "drift: no state with the loop in regulation near $&const.drift_temp C"
    let const.unregulated_steps = const.unregulated_steps + 1
  end
  let const.drift_step = const.drift_step + 1
end

setplot const
let vref_mean = mean(vref_t)
let tc_ppm = (vecmax(vref_t) - vecmin(vref_t)) / (vref_mean * 165) * 1e6
if unregulated_steps gt 0
  let tc_ppm = 10000
end
let vref_cold_v = vref_t[0]
let vref_hot_v = vref_t[33]
let idd_hot_ua = idd_t[33]
print tc_ppm vref_cold_v vref_hot_v idd_hot_ua unregulated_steps
print vref_t
.endc
