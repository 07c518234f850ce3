* Crold range divider and comparator trip points

* Supply, with everything on VIN as on chip
* Each tap is held two decisions, then VIN moves 1 mV a decision through its
* threshold. The end holds 1.82 V for the settling check and 1.98 V for the
* divider current.
vin vin 0 pwl(0n 1.6600 30n 1.6600 31n 1.6900 610n 1.6900 6610n 1.6600 6630n 1.6600 6631n 1.6700 7210n 1.6700 13210n 1.7000 13230n 1.7000 13231n 1.7350 13810n 1.7350 19810n 1.7050 19830n 1.7050 19831n 1.7150 20410n 1.7150 26410n 1.7450 26430n 1.7450 26431n 1.7950 27010n 1.7950 33010n 1.7650 33030n 1.7650 33031n 1.7750 33610n 1.7750 39610n 1.8050 39630n 1.8050 39631n 1.8700 40210n 1.8700 46210n 1.8400 46230n 1.8400 46231n 1.8500 46810n 1.8500 52810n 1.8800 52830n 1.8800 52831n 1.8200 53830n 1.8200 53831n 1.9800 54230n 1.9800)
vmeter vin vdiv 0

* Clock: 100 MHz CLK through 50 Ohm, GATE opens the kit clock gate once in twenty cycles
vclku clku 0 pulse(0 1 10n 100p 100p 4.9n 10n)
bclk clksrc 0 v = v(vin) * v(clku)
rclk clksrc clk 50
vgateu gateu 0 pulse(0 1 206n 100p 100p 6n 200n)
bgate gatesrc 0 v = v(vin) * v(gateu)
rgate gatesrc gate 50
xgate clk gate 0 0 vin vin clkv sky130_fd_sc_hd__dlclkp_1
cclkv clkv 0 5f

* VREF behind 1 kOhm
vref vrefsrc 0 1.3
rref vrefsrc vref 1k
cvref vref 0 10f

* Tap selects from kit inverters, one a TAP_N bit
vsel0 sel0u 0 pwl(0n 0 30n 0 30.1n 1 6630n 1 6630.1n 0)
bsel0 sel0 0 v = v(vin) * v(sel0u)
xinv0 sel0 0 0 vin vin tapn0 sky130_fd_sc_hd__inv_1
cw0 tapn0 0 3f
vsel1 sel1u 0 pwl(0n 0 6630n 0 6630.1n 1 13230n 1 13230.1n 0)
bsel1 sel1 0 v = v(vin) * v(sel1u)
xinv1 sel1 0 0 vin vin tapn1 sky130_fd_sc_hd__inv_1
cw1 tapn1 0 3f
vsel2 sel2u 0 pwl(0n 0 13230n 0 13230.1n 1 19830n 1 19830.1n 0)
bsel2 sel2 0 v = v(vin) * v(sel2u)
xinv2 sel2 0 0 vin vin tapn2 sky130_fd_sc_hd__inv_1
cw2 tapn2 0 3f
vsel3 sel3u 0 pwl(0n 0 19830n 0 19830.1n 1 26430n 1 26430.1n 0)
bsel3 sel3 0 v = v(vin) * v(sel3u)
xinv3 sel3 0 0 vin vin tapn3 sky130_fd_sc_hd__inv_1
cw3 tapn3 0 3f
vsel4 sel4u 0 pwl(0n 0 26430n 0 26430.1n 1 33030n 1 33030.1n 0 52830n 0 52830.1n 1 53110n 1 53110.1n 0 53430n 0 53430.1n 1 53830n 1 53830.1n 0)
bsel4 sel4 0 v = v(vin) * v(sel4u)
xinv4 sel4 0 0 vin vin tapn4 sky130_fd_sc_hd__inv_1
cw4 tapn4 0 3f
vsel5 sel5u 0 pwl(0n 0 33030n 0 33030.1n 1 39630n 1 39630.1n 0)
bsel5 sel5 0 v = v(vin) * v(sel5u)
xinv5 sel5 0 0 vin vin tapn5 sky130_fd_sc_hd__inv_1
cw5 tapn5 0 3f
vsel6 sel6u 0 pwl(0n 0 39630n 0 39630.1n 1 46230n 1 46230.1n 0)
bsel6 sel6 0 v = v(vin) * v(sel6u)
xinv6 sel6 0 0 vin vin tapn6 sky130_fd_sc_hd__inv_1
cw6 tapn6 0 3f
vsel7 sel7u 0 pwl(0n 0 46230n 0 46230.1n 1 52830n 1 52830.1n 0 53110n 0 53110.1n 1 53430n 1 53430.1n 0)
bsel7 sel7 0 v = v(vin) * v(sel7u)
xinv7 sel7 0 0 vin vin tapn7 sky130_fd_sc_hd__inv_1
cw7 tapn7 0 3f

* Divider, multiplexer and one comparator as in the top level
xdiv vdiv 0 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0 tap range_divider
cwtap tap 0 5f
xrange vin 0 clkv vref tap vlo vhi comparator
xloadhi vhi 0 0 vin vin vhib sky130_fd_sc_hd__inv_1
xloadlo vlo 0 0 vin vin vlob sky130_fd_sc_hd__inv_1

* Hold the step to 0.2 ns, because a coarser one moves the trips by about 1 mV
.options trtol=3
.tran 0.2n 54230n
.save v(vin) v(vhi) v(tap) i(vmeter)

.control
run
* Resample on the 0.2 ns grid, so a time reads as an index
linearize v(vhi) v(vin) v(tap) i(vmeter)
let grid = 0.2e-9
let vhi = v(vhi)
let vin = v(vin)
let vtap = v(tap)
let imeter = i(vmeter)

compose design values 1.675 1.685 1.72 1.73 1.78 1.79 1.855 1.865
compose first values 2 35 68 101 134 167 200 233
compose last values 32 65 98 131 164 197 230 263

* Decision k is at 210 ns + k 200 ns, VHI is read 20 ns later.
* Comparisons use gt and ne, because < and > redirect in the control language.
let flips = 0
foreach tap 0 1 2 3 4 5 6 7
  * Rising taps see VIN rise, so VHI starts low; falling taps start high
  let rising = $tap % 2
  let state = 1 - rising
  let k = first[$tap]
  let trip = -1
  let vlast = 0
  while k le last[$tap]
    let td = 210e-9 + k * 200e-9
    let tr = td + 20e-9
    let hi = vhi[floor(tr / grid + 0.5)]
    let vd = vin[floor(td / grid + 0.5)]
    let now = hi gt vd / 2
    if now ne state
      let flips = flips + 1
      if trip lt 0
        if k = first[$tap]
          let trip = 0
        else
          let trip = (vd + vlast) / 2
        end
      end
      let state = now
    end
    let vlast = vd
    let k = k + 1
  end

  * A trip outside the ramp, or at its first decision, fails
  if trip le 0
    echo "trip_vin_tap$tap = nan"
    echo "trip_error_mv = nan"
  else
    let error = 1000 * (trip - design[$tap])
    echo "trip_vin_tap$tap = $&trip"
    echo "trip_error_mv_tap$tap = $&error"
    echo "trip_error_mv = $&error"
  end
end
echo "trip_flips = $&flips"

* Settling after a multiplexer change 100 ns and 180 ns before a decision,
* against the same tap one decision later; reads are 0.2 ns ahead of the clock
let t7a = 210e-9 + 265 * 200e-9 - 0.2e-9
let t7b = 210e-9 + 266 * 200e-9 - 0.2e-9
let t4a = 210e-9 + 267 * 200e-9 - 0.2e-9
let t4b = 210e-9 + 268 * 200e-9 - 0.2e-9
let a7 = vtap[floor(t7a / grid + 0.5)]
let b7 = vtap[floor(t7b / grid + 0.5)]
let a4 = vtap[floor(t4a / grid + 0.5)]
let b4 = vtap[floor(t4b / grid + 0.5)]
let settle_mv = 1000 * abs(a7 - b7)
let settle_late_mv = 1000 * abs(a4 - b4)
echo "tap_settle_mv = $&settle_mv"
echo "tap_settle_180ns_mv = $&settle_late_mv"

* Kickback on the tap at the decision after that
let k0 = floor(t7b / grid + 0.5) + 1
let k1 = k0 + 25
let dip = vecmin(vtap[k0,k1])
let kick_mv = 1000 * (b7 - dip)
echo "tap_kick_mv = $&kick_mv"

* Divider current at 1.98 V over the last 100 ns
let k1 = length(imeter) - 1
let k0 = k1 - 500
let idiv_ua = 1e6 * mean(imeter[k0,k1])
echo "divider_ua = $&idiv_ua"
.endc

.end
