Bias tile: filtered gate line, unit current, power-up, gate-line noise and VSWH under the drivers' load
* Bench bias of signoff/dacarray.toml, with benches/bias_tile.py as its post
* script. signoff supplies the models, the corner, {vdd} and the tile, drawn
* and extracted by default or as written with --schematic:
*   signoff sim signoff/dacarray.toml bias --corner ss --at vdd=1.08
* The tile's devices are renumbered after extraction, so nothing below probes
* a device inside XT.

* The drivers run first, from the operating point (powered=1). Their 1 ns pulses need a time
* step of 1 ns at most, because with 50 ns ngspice stepped over about one pulse in six, so the
* power-up from zero runs after them without edges (edge_half of 1 s) and with long steps.
.param ramp=1u load=1u powered=1
.param edge_half=81.38n
* 321 fC per clock edge at VSWH = 1 V, over 0.8 ns
.param edge_charge=321f pulse_peak={edge_charge/0.8n}

* the tile's supply and the external IREF source's, both ramped from zero
VDD vdd 0 dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})
VDDREF vddref 0 dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})

* IREF, pushed in by an external source that runs out of headroom near its
* supply like a real one. The value source is in uA.
VISET iset 0 dc 6 pwl(0 {powered*6} {ramp} 6)
BIREF vddref iref I = 1u * v(iset) * (1 - exp(-max(v(vddref) - v(iref), 0) / 30m))
IAC vddref iref dc 0 ac 1
* pin and route to the external source
CPIN iref 0 0.5p

XT iref vbn vcas vswh vdd 0 bias_tile

* Replica of the shunt's two 6 x 1 um halves. B sources copy its gate and
* drain onto it, and it draws its current from the drain's copy, so i(bshd)
* is the shunt current without a probe inside the tile.
BSHG shg 0 V = v(xt.so)
BSHD shd 0 V = v(vswh)
XSH shd shg 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=2

* The array's 144 unit tiles, drains at the output common mode. Their gates
* are the filter's capacitor, and their drain overlap couples VCAS onto it.
XAR adeg 0 0 rppd w=1u l=4.79u b=29 m=144
XAS0 asrc vbn adeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=144
XAC adrain vcas asrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=144
VAD adrain 0 0.6

* one unit tile, measured
XUR udeg 0 0 rppd w=1u l=4.79u b=29 m=1
XUS0 usrc vbn udeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XUC udrain vcas usrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VUD udrain 0 0.6

* a unit tile with its gate on a source, for the slope of its current against the gate
VGP gp 0 0.6
XPR pdeg 0 0 rppd w=1u l=4.79u b=29 m=1
XPS0 psrc gp pdeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XPC pdrain vcas psrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VPD pdrain 0 0.6

* rtz_c stack at OUTA = 0.5 V with its switch gate on VSWH
XKR kdeg 0 0 rppd w=1u l=4.79u b=29 m=1
XKS0 ksrc vbn kdeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XKC ktail vcas ksrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XKW kout vswh ktail 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VKO kout 0 0.5

* Switch drivers: a charge of C x VSWH on both clock edges. With 321 fC on
* each edge the mean is 3.94 uA at 1 V, as the cells draw it. A pulse source
* with a delay gave only half its charge here, so the train runs from zero
* and a second source switches it on.
VEDGE edge 0 dc 0 pulse(0 {pulse_peak} 0 0.2n 0.2n 0.6n {edge_half})
VLOADON loadon 0 dc 0 pwl(0 0 {load} 0 {load+10n} 1)
VLOAD vswh vload 0
BLOAD vload 0 I = v(edge) * v(loadon) * v(vload)

.control
set num_threads=1
let period = 162.76e-9
let load = 1e-6
let power_up = 250e-6

* operating point, drivers idle
op
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let iref_v = v(iref)
let line_shift_uv = 1e6 * (v(vbn) - v(iref))
let unit_ua = -1e6 * i(vud)
let unit_error_pct = 100 * (unit_ua / 1.5 - 1)
let vswh_dc = v(vswh)
let idd_ua = -1e6 * i(vdd)
let total_ua = idd_ua + 1e6 * @biref[i]
print vbn_v vcas_v vswh_dc iref_v line_shift_uv unit_ua unit_error_pct idd_ua total_ua
set unit_op = $&unit_ua
set vbn_op = $&vbn_v

* relative slope of a unit's current against its gate, at the line's voltage
alter VGP dc=$vbn_op
op
let slope_low = -i(vpd)
set slope_low = $&slope_low
alter VGP dc=$vbn_op+0.1m
op
let slope_per_v = (-i(vpd) - $slope_low) / $slope_low / 0.1m
set slope_per_v = $&slope_per_v
print slope_per_v

* in-band noise of the gate line from 47 Hz to 20 kHz, as a share of every unit's current
noise v(vbn) IAC dec 20 47 20k 1
let line_noise_uv = 1e6 * onoise_total
let gate_snr_db = -20 * log10($slope_per_v * onoise_total)
print line_noise_uv gate_snr_db

* the drivers clocked, from the operating point
save all @n.xks0.nsg13_hv_nmos[vdss] @n.xkc.nsg13_lv_nmos[vdss]
tran 1n 5.5u 0 1n
let idle = load - 10n

* VSWH over periods 8 to 26 after the drivers start. Periods 18 to 48 read 0.1 mV more droop on
* the extracted tile at fs and 1.32 V and took half as long again.
let from = load + 8 * period
let to = load + 26 * period
meas tran vswh_mean avg v(vswh) from=$&from to=$&to
meas tran vswh_min min v(vswh) from=$&from to=$&to
meas tran vswh_max max v(vswh) from=$&from to=$&to
meas tran load_mean avg i(vload) from=$&from to=$&to
meas tran idd_mean avg i(vdd) from=$&from to=$&to
meas tran shunt_mean avg i(bshd) from=$&from to=$&to
let shunt_ua = -1e6 * shunt_mean
* against VSWH just before the drivers start
meas tran vswh_unloaded find v(vswh) at=$&idle
let droop_mv = 1000 * (vswh_unloaded - vswh_min)
let ripple_mv = 1000 * (vswh_max - vswh_min)
let load_ua = 1e6 * load_mean
let idd_loaded_ua = -1e6 * idd_mean
let source_margin = v(ksrc) - v(kdeg) - @n.xks0.nsg13_hv_nmos[vdss]
let cascode_margin = v(ktail) - v(ksrc) - @n.xkc.nsg13_lv_nmos[vdss]
meas tran source_margin_min min source_margin from=$&from to=$&to
meas tran cascode_margin_min min cascode_margin from=$&from to=$&to
let source_margin_mv = 1000 * source_margin_min
let cascode_margin_mv = 1000 * cascode_margin_min

print vswh_mean vswh_min droop_mv ripple_mv load_ua shunt_ua idd_loaded_ua
print source_margin_mv cascode_margin_mv

* power-up from zero with the drivers idle
alterparam edge_half=1
alterparam powered=0
reset
* With trapezoidal steps the extracted tile stopped at fs and 1.32 V near 0.7 us, its step too
* small at IREF, while the supplies were still ramping.
option method=gear
tran 100n 250u 0 1u
let unit = -1e6 * i(vud)
let unit_error = abs(unit / $unit_op - 1)
let idle = power_up - 100n
meas tran settle_s when unit_error=0.001 cross=last to=$&idle
meas tran unit_end_error find unit_error at=$&idle
meas tran bypass_s when v(xt.byg)=0.5 rise=1
let settle_us = 1e6 * settle_s
let bypass_us = 1e6 * bypass_s
print settle_us bypass_us unit_end_error
.endc

.end
