* comparator input-referred noise

.param vref=1.3
.param vod=5m

* Supply the comparator apart from the kit cells and the load
vddc vddc 0 {vdd}
vdig vdig 0 {vdd}

* Clock CLKC through the controller's clock gate at 100 MHz
vclk clksrc 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclk clksrc clk 50
vgate gate 0 {vdd}
xgate clk gate 0 0 vdig vdig clkc sky130_fd_sc_hd__dlclkp_4

* Load CLKC as in the regulator
xpulsegen vdig 0 clkc clkr pulsegen
xclkr clkr 0 0 vdig vdig clkrbuf sky130_fd_sc_hd__clkbuf_8
cwireclkr clkr 0 10f
cwireclkc clkc 0 15f

* Hold VREF behind 1 kOhm and VOUT stiff, 5 mV low
vref vrefsrc 0 {vref}
rref vrefsrc inp 1k
vinn inn 0 {vref-vod} ac 1

xdut vddc 0 clkc inp inn up upb comparator

* Load UP and UPB with their next stages and wire
xloadup up 0 0 vdig vdig upbuf sky130_fd_sc_hd__buf_8
xloadupb upb 0 0 vdig vdig upbbuf sky130_fd_sc_hd__buf_2
cwireup up 0 20f
cwireupb upb 0 10f

* Find the latch nfet threshold below VDDC
* A copy of MLNS carries 100 nA per square from a gate and drain at VDDC,
* so its source sits one threshold below VDDC, body effect included.
xthreshold vddc vddc vth 0 sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ithreshold vth 0 1.2u

* Hold the frozen operating point, open in the transient
* Noiseless 1 kS conductances pin CLKC, clk_late, the tail, the int nodes and
* the latch nodes to their mid-integration voltages. The int holds then sink
* the pair's drain currents, so v(int_s, int_r) reads their difference
* through 1 mOhm.
gholdclk clkc hclk clkc hclk 0
vhclk hclk 0 0
gholdlate xdut.clk_late hlate xdut.clk_late hlate 0
vhlate hlate 0 0
gholdtail xdut.tail htail xdut.tail htail 0
vhtail htail 0 0
gholds xdut.int_s hint xdut.int_s hint 0
gholdr xdut.int_r hint xdut.int_r hint 0
vhint hint 0 0
gholdls xdut.latch_s hlatch xdut.latch_s hlatch 0
gholdlr xdut.latch_r hlatch xdut.latch_r hlatch 0
vhlatch hlatch 0 0

* Read the circuit temperature for the hand estimate
btemperature celsius 0 v=temper

* Use the sparse solver, because KLU breaks .noise
.options sparse

.control
tran 1p 14n

* Time the integration of the second decision
* It starts where the int nodes turn down from their clock feedthrough peak,
* because the precharge pfets hold them until CLKC is close to VDDC. It ends
* where their common mode reaches one latch nfet threshold below VDDC.
let intcm = (v(xdut.int_s) + v(xdut.int_r)) / 2
let latchcm = (v(xdut.latch_s) + v(xdut.latch_r)) / 2
let slope = deriv(intcm)
meas tran threshold_level find v(vth) at=11n
meas tran clock_edge when v(clkc)=0.9 rise=2
meas tran integration_start when slope=0 fall=1 td=$&clock_edge
meas tran integration_end when intcm=threshold_level fall=1 td=$&clock_edge
let tint = integration_end - integration_start
let tmid = integration_start + tint / 2
let tclock = integration_end - clock_edge
set tint = "$&tint"

* Freeze the circuit at mid-integration
* The pair keeps the gate, tail and drain voltages of the transient, so its
* transconductance and noise are those of mid-integration. The tail is a
* virtual ground for differential signals, so holding it changes neither.
meas tran hold_clk find v(clkc) at=$&tmid
meas tran hold_late find v(xdut.clk_late) at=$&tmid
meas tran hold_tail find v(xdut.tail) at=$&tmid
meas tran hold_int find intcm at=$&tmid
meas tran hold_latch find latchcm at=$&tmid
alter vhclk dc = $&hold_clk
alter vhlate dc = $&hold_late
alter vhtail dc = $&hold_tail
alter vhint dc = $&hold_int
alter vhlatch dc = $&hold_latch
foreach hold gholdclk gholdlate gholdtail gholds gholdr gholdls gholdlr
  alter $hold gain = 1e3
end
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"

* Refer the differential drain current noise to INN, from 1 kHz for flicker noise
noise v(xdut.int_s,xdut.int_r) vinn dec 20 1k 100g
setplot noise1
let f = frequency
let density = inoise_spectrum
let n = length(f)

* Read the pair transconductance and the input density at 1 GHz
let k = 0
while f[k] lt 1e9
  let k = k + 1
end
let gm = 1e3 * onoise_spectrum[k] / inoise_spectrum[k]
let density_1g = density[k]

* Weight the density with the sinc squared of an integration over tint
* White noise then sees a bandwidth of 1/(2 tint).
let x = pi * f * $tint
let weighted = density^2 * (sin(x) / x)^2
let variance = 0
let k = 1
while k lt n
  let variance = variance + (f[k] - f[k-1]) * (weighted[k] + weighted[k-1]) / 2
  let k = k + 1
end

* Estimate the pair alone by hand, 8kT gamma / gm over 1/(2 tint)
* The gamma of 2/3 is the textbook one. The kit's model gives the pair more
* channel noise, so the gamma that the 1 GHz density implies is printed too.
let pair = sqrt(4 * boltz * $kelvin * 2 / 3 / (gm * $tint))
let gamma = density_1g^2 * gm / (8 * boltz * $kelvin)

* Print the figures
let tint_ns = 1e9 * $tint
let tint_clock_ns = 1e9 * tran1.tclock
let gm_ms = 1e3 * gm
let density_nv = 1e9 * density_1g
let noise_uv = 1e6 * sqrt(variance)
let pair_uv = 1e6 * pair
echo "tint_ns = $&tint_ns"
echo "tint_clock_ns = $&tint_clock_ns"
echo "gm_ms = $&gm_ms"
echo "density_nv = $&density_nv"
echo "noise_uv = $&noise_uv"
echo "pair_uv = $&pair_uv"
echo "gamma = $&gamma"
.endc
.end
