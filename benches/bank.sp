Trim bank capacitance over all codes

xbank p n d0 d1 d2 d3 d4 vdd 0 cap_bank

* supply and node bias
* Side p is read at 10 MHz from the imaginary part of its admittance.
vsup vdd 0 {vdd}
vp p 0 dc 1.1 ac 1
vn n 0 dc 1.1

* code lines, logic levels through 1 kohm
vd0 c0 0 0
vd1 c1 0 0
vd2 c2 0 0
vd3 c3 0 0
vd4 c4 0 0
rd0 c0 d0 1k
rd1 c1 d1 1k
rd2 c2 d2 1k
rd3 c3 d3 1k
rd4 c4 d4 1k

.csparam level = {vdd}

.control
let cap = vector(32) * 0
let found = 0

* sweep the codes
let code = 0
while code < 32
  let rest = code
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b4 = rest - 2 * floor(rest / 2)
  let v0 = b0 * level
  let v1 = b1 * level
  let v2 = b2 * level
  let v3 = b3 * level
  let v4 = b4 * level
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  alter vd4 dc = $&v4
  ac lin 1 10meg 10meg
  let farad = imag(-i(vp)) / (2 * pi * 1e7)
  if farad > 0
    let cap[code] = farad
    let found = found + 1
  end
  let picofarad = farad * 1e12
  echo code $&code capacitance $&picofarad pF
  destroy
  let code = code + 1
end

* report span and steps about code 16
if found = 32
  let mid = cap[16]
  let low = (cap[16] - cap[0]) / mid
  let high = (cap[31] - cap[16]) / mid
  let span = 100 * low
  if high < low
    let span = 100 * high
  end
  let steps = (cap[1,31] - cap[0,30]) / mid * 100
  let step_max = vecmax(steps)
  let step_min = vecmin(steps)
  let points = cap[0] * 1e12
  echo code 0: $&points pF
  let points = cap[12] * 1e12
  echo code 12: $&points pF
  let points = cap[16] * 1e12
  echo code 16: $&points pF
  let points = cap[31] * 1e12
  echo code 31: $&points pF
  echo span_pct = $&span
  echo step_max_pct = $&step_max
  echo step_min_pct = $&step_min
else
  echo bank capacitance missing at $&found of 32 codes
end
.endc
.end
