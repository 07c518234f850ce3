* Crold pass unit current over each supply range

* One part of the array on at 1.3 V in each copy, the rest off
vin vin 0 {vdd}
vunit vunit 0 1.3
vhalf vhalf 0 1.3
vquarter vquarter 0 1.3
vaux vaux 0 1.3
vauxf vauxf 0 1.3
vgon gon 0 0
er0 rn0 0 vin 0 0
er1 rn1 0 vin 0 0
er2 rn2 0 vin 0 0
er3 rn3 0 vin 0 0

* Unit on G[0]
xunit vin vunit vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin gon
+ vin vin vin vin rn3 rn2 rn1 rn0 pass_array

* Half unit on GF[1]
xhalf vin vhalf vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ gon vin vin vin rn3 rn2 rn1 rn0 pass_array

* Quarter unit on GF[0]
xquarter vin vquarter vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin gon vin vin rn3 rn2 rn1 rn0 pass_array

* Auxiliary part on GAUX
xaux vin vaux vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin gon vin rn3 rn2 rn1 rn0 pass_array

* Auxiliary part on GAUXF
xauxf vin vauxf vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin gon rn3 rn2 rn1 rn0 pass_array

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
set half_error = 0
set quarter_error = 0
set aux_min = 10
set aux_max = 0
set auxf_min = 10
set auxf_max = 0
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
    let half = 1000 * i(vhalf) / (0.5 * iu)
    let quarter = 1000 * i(vquarter) / (0.25 * iu)
    let aux = 1000 * i(vaux) / iu
    let auxf = 1000 * i(vauxf) / iu
    let j = $skip
    while j lt n
      let v = vsweep[j]
      let cur = iu[j]
      let h = half[j]
      let q = quarter[j]
      let a = aux[j]
      let af = auxf[j]
      echo "point code $code vin $&v iu_ma $&cur half $&h quarter $&q aux $&a auxf $&af"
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

      * Track the fine units' deviation from their shares in percent
      let dev = 100 * abs(h - 1)
      if dev gt $half_error
        set half_error = "$&dev"
      end
      let dev = 100 * abs(q - 1)
      if dev gt $quarter_error
        set quarter_error = "$&dev"
      end

      * Track both auxiliary ratios
      if a lt $aux_min
        set aux_min = "$&a"
      end
      if a gt $aux_max
        set aux_max = "$&a"
      end
      if af lt $auxf_min
        set auxf_min = "$&af"
      end
      if af gt $auxf_max
        set auxf_max = "$&af"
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
  echo "fine_half_error_pct = $half_error"
  echo "fine_quarter_error_pct = $quarter_error"
  echo "aux_ratio_min = $aux_min"
  echo "aux_ratio_max = $aux_max"
  echo "auxf_ratio_min = $auxf_min"
  echo "auxf_ratio_max = $auxf_max"
else
  echo "unit_current: $missing points missing"
  echo "iu_min_ma = nan"
  echo "iu_max_ma = nan"
  echo "fine_half_error_pct = nan"
  echo "fine_quarter_error_pct = nan"
  echo "aux_ratio_min = nan"
  echo "aux_ratio_max = nan"
  echo "auxf_ratio_min = nan"
  echo "auxf_ratio_max = nan"
end
.endc

.end
