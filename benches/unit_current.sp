* Crold pass unit current over each supply range

* One unit on at 1.3 V, the rest of its array off
vin vin 0 {vdd}
vunit vunit 0 1.3
vaux vaux 0 1.3
vgon gon 0 0
er0 rn0 0 vin 0 0
er1 rn1 0 vin 0 0
er2 rn2 0 vin 0 0
er3 rn3 0 vin 0 0
xunit vin vunit vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin gon vin
+ rn3 rn2 rn1 rn0 pass_array

* Auxiliary unit alone in a second copy
xaux vin vaux vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin gon
+ rn3 rn2 rn1 rn0 pass_array

.control
* Falling thresholds in V, the rising ones are hyst higher
compose fall values 1.675 1.720 1.780 1.855
let hyst = 0.010
let offset = 0.020
let step = 0.010

* Running figures live in shell variables, because every sweep opens a new plot.
* Comparisons use lt and gt, because < and > redirect in the control language.
set iu_min = 1
set iu_max = 0
set iu_min_vin = 0
set iu_min_code = -1
set iu_max_vin = 0
set iu_max_code = -1
set ratio_min = 10
set ratio_max = 0
set points = 0
set missing = 0

foreach code 0 1 2 3 4
  * Find the code's full width, hysteresis and offset included
  if $code = 0
    let lo = 1.62
  else
    let lo = fall[$code - 1] - offset
  end
  if $code = 4
    let hi = 1.98
  else
    let hi = fall[$code] + hyst + offset
  end
  let grid = floor((hi - lo) / step + 1e-6)
  let last = lo + grid * step
  set lo = "$&lo"
  set hi = "$&hi"
  set last = "$&last"
  let count = grid + 1
  set count = "$&count"

  * Force RANGE_N to the thermometer code at the VIN level
  foreach bit 0 1 2 3
    if $code gt $bit
      alter er$bit gain = 1
    else
      alter er$bit gain = 0
    end
  end

  * Sweep the grid, then the upper end where it falls between grid points
  foreach part 0 1
    if $part = 0
      dc vin $lo $last 0.01
      set first = $lo
      set want = $count
      set skip = 0
    else
      let off_grid = hi - last
      if off_grid lt 1e-6
        continue
      end
      * Sweep down to the grid's last point, because a one-point sweep gives scalars
      dc vin $last $hi $&off_grid
      set first = $last
      set want = 2
      set skip = 1
    end

    * A failed or short sweep counts its missing points
    let vsweep = v(vin)
    let n = length(vsweep)
    if abs(vsweep[0] - $first) gt 1e-6
      let n = 0
    end
    if n lt $want
      let gap = $want - n
      let missing = $missing + gap
      set missing = "$&missing"
    end

    let iu = 1000 * i(vunit)
    let iaux = 1000 * i(vaux)
    let j = $skip
    while j lt n
      let v = vsweep[j]
      let cur = iu[j]
      let ratio = iaux[j] / iu[j]
      echo "point code $code vin $&v iu_ma $&cur ratio $&ratio"
      if cur lt $iu_min
        set iu_min = "$&cur"
        set iu_min_vin = "$&v"
        set iu_min_code = $code
      end
      if cur gt $iu_max
        set iu_max = "$&cur"
        set iu_max_vin = "$&v"
        set iu_max_code = $code
      end
      if ratio lt $ratio_min
        set ratio_min = "$&ratio"
      end
      if ratio gt $ratio_max
        set ratio_max = "$&ratio"
      end
      let j = j + 1
    end
    let points = $points + n - $skip
    set points = "$&points"
  end
end

* Report, and refuse a sweep with missing points
echo "points = $points"
if $missing = 0
  echo "iu_min_ma = $iu_min"
  echo "iu_min_vin = $iu_min_vin"
  echo "iu_min_code = $iu_min_code"
  echo "iu_max_ma = $iu_max"
  echo "iu_max_vin = $iu_max_vin"
  echo "iu_max_code = $iu_max_code"
  * Both ends of the ratio are printed under one name, so a row judges each
  echo "iaux_ratio = $ratio_min"
  echo "iaux_ratio = $ratio_max"
else
  echo "unit_current: $missing points missing"
  echo "iu_min_ma = nan"
  echo "iu_max_ma = nan"
end
.endc

.end
