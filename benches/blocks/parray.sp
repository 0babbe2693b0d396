parray code law of every zq-coded poly array in use
* ------------------------------------------------------------------------------
* parray.sp    bit weights, code steps and law error of the poly arrays
* ------------------------------------------------------------------------------

.include build/dev/header_tt.spice
.include cells/parray_up.spice
.include cells/parray_dn.spice

vsup   vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* one code for every array, as the zq search sets it
vc0    c0   0 0
vc1    c1   0 0
vc2    c2   0 0
vc3    c3   0 0
vc4    c4   0 0

* ------------------------------------------------------------------------------
* Arrays at their in-core bias
* ------------------------------------------------------------------------------
* Each node takes its DC current, or is held at its DC voltage, with a unit AC
* excitation on top. Current sources point into the node.

* term_near, the on tap's 0.7 mA
xnear  nnear vdd 0 c0 c1 c2 c3 c4 parray_up rnom=100
inear  0 nnear dc -0.7m ac 1

* balun back termination, 2 mA
xback  nback vdd 0 c0 c1 c2 c3 c4 parray_up rnom=100
iback  0 nback dc -2m ac 1

* detector load, half of a 1.05 mA tail
xdet   ndet vdd 0 c0 c1 c2 c3 c4 parray_up rnom=1400
idet   0 ndet dc -0.525m ac 1

* term_far, behind its series MIM, so no DC
xfar   nfar vdd 0 c0 c1 c2 c3 c4 parray_dn rnom=100
vfar   nfar 0 dc 0 ac 1

* zq replica in its divider from vdd
xzq    nzq vdd 0 c0 c1 c2 c3 c4 parray_dn rnom=1000
vzq    nzq 0 dc {0.5*vdd} ac 1

* bias core, eight degenerated units at 50 uA
xrs    nrs vdd 0 c0 c1 c2 c3 c4 parray_dn rnom=2640
irs    0 nrs dc 50u ac 1

* bias-good units, 45 uA at the settled loop
xbr    nbr vdd 0 c0 c1 c2 c3 c4 parray_dn rnom=3900
ibr    0 nbr dc 45u ac 1

* lq replica, at the mean of its fall from vdd to 7/19 of vdd
xlq    nlq vdd 0 c0 c1 c2 c3 c4 parray_dn rnom=4050
vlq    nlq 0 dc {0.63*vdd} ac 1

.control
set num_threads=1
op
let supply = v(vdd)
set hi = $&supply

* ------------------------------------------------------------------------------
* Conductance at every code
* ------------------------------------------------------------------------------
* Conductance is read at 1 kHz and the node capacitance at 4 GHz, where the
* line sees it. Results go to a plot of their own, because every analysis
* makes its plot the current one.
setplot new
set results = $curplot
let gnear = vector(32) * 0
let gback = vector(32) * 0
let gdet  = vector(32) * 0
let gfar  = vector(32) * 0
let gzq   = vector(32) * 0
let grs   = vector(32) * 0
let gbr   = vector(32) * 0
let glq   = vector(32) * 0
let cnear = vector(32) * 0
let cback = vector(32) * 0
let cfar  = vector(32) * 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = $hi * (floor($code / 2^$bit) % 2)
    alter vc{$bit} dc = $&level
  end
  ac lin 3 1k 4g
  let omega = 2 * pi * real(frequency[2])

  foreach name near back det rs br
    let y = 1 / v(n{$name})
    let {$results}.g{$name}[$code] = real(y[0])
  end
  foreach name far zq lq
    let y = -i(v{$name})
    let {$results}.g{$name}[$code] = real(y[0])
  end

  let y = 1 / v(nnear)
  let {$results}.cnear[$code] = imag(y[2]) / omega
  let y = 1 / v(nback)
  let {$results}.cback[$code] = imag(y[2]) / omega
  let y = -i(vfar)
  let {$results}.cfar[$code] = imag(y[2]) / omega
end

* ------------------------------------------------------------------------------
* Law check
* ------------------------------------------------------------------------------
* Bit weights and steps are printed in the law's LSB at nominal, 0.018/rnom,
* so they carry the poly's drift at the corner. The law error is taken against
* the array's own Gnom at the corner, the midrange of G/(0.75 + 0.018 code)
* over every code, which gives the smallest worst error; scale is that Gnom
* times rnom. A step must lie within 0.5 to 1.5 LSB both at nominal and in
* the array's own LSB at the corner (0.018 Gnom), and every code within 1% of
* its own law. Misses count every check that did not pass, so a figure that
* could not be worked out is a miss.
setplot $results
let law = 0.75 + 0.018 * vector(32)
let passes = 0

let rnom_near = 100
let rnom_back = 100
let rnom_det  = 1400
let rnom_far  = 100
let rnom_zq   = 1000
let rnom_rs   = 2640
let rnom_br   = 3900
let rnom_lq   = 4050

foreach name near back det far zq rs br lq
  let g = g{$name}
  let lsb = 0.018 / rnom_{$name}
  let ratio = g / law
  let gnom = (vecmax(ratio) + vecmin(ratio)) / 2
  let scale = gnom * rnom_{$name}
  echo "{$name}_scale = $&scale"

  foreach bit 0 1 2 3 4
    let weight = (g[2^$bit] - g[0]) / lsb
    echo "{$name}_bit{$bit} = $&weight"
  end

  let step = (g[1,31] - g[0,30]) / lsb
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let value = step[$code - 1]
    echo "{$name}_step{$code} = $&value"
  end
  let step_min = vecmin(step)
  let step_max = vecmax(step)
  echo "{$name}_step_min = $&step_min"
  echo "{$name}_step_max = $&step_max"
  let own = step / scale
  let own_min = vecmin(own)
  let own_max = vecmax(own)
  echo "{$name}_own_step_min = $&own_min"
  echo "{$name}_own_step_max = $&own_max"

  let error = 100 * abs(ratio / gnom - 1)
  let error_pct = vecmax(error)
  echo "{$name}_error_pct = $&error_pct"

  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    if (step[$code - 1] >= 0.5) & (step[$code - 1] <= 1.5) & (own[$code - 1] >= 0.5) & (own[$code - 1] <= 1.5)
      let passes = passes + 1
    end
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    if error[$code] <= 1
      let passes = passes + 1
    end
  end
end

* node capacitance of the 100 ohm arrays, fF
foreach name near back far
  let cap0 = c{$name}[0] * 1e15
  let cap31 = c{$name}[31] * 1e15
  echo "{$name}_cap0_ff = $&cap0"
  echo "{$name}_cap31_ff = $&cap31"
end

let misses = 8 * (31 + 32) - passes
echo "law_misses = $&misses"
.endc
.end
