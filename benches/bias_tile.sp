Bias tile: VBN, VCAS and VSWH from IREF, unit current, VSWH under the drivers' load, power-up and IREF step
* Bench bias of signoff/dacarray.toml, with benches/bias_tile.py as its post
* script. signoff supplies the models, the corner, {vdd} and the tile, drawn
* and extracted by default or as written with --schematic:
*   signoff sim signoff/dacarray.toml bias --corner ss --at vdd=1.08
* The tile's devices are renumbered after extraction, so nothing below probes
* a device inside XT.

.param ramp=1u load=14u step=22u
.param half=81.38n
* 321 fC per clock edge at VSWH = 1 V, over 0.8 ns
.param edge_charge=321f pulse_peak={edge_charge/0.8n}

* the tile's supply and the external IREF source's, both ramped from zero
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VDDREF vddref 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* IREF, pushed in by an external source that runs out of headroom near its
* supply like a real one. The value source is in uA.
VISET iset 0 dc 6 pwl(0 0 {ramp} 6 {step} 6 {step+10n} 6.3)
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

* the array's 144 unit tiles, drains at the output common mode
XAR adeg 0 0 rppd w=1u l=4.79u b=29 m=144
XAS0 asrc vbn adeg 0 sg13_lv_nmos w=80u l=4u ng=8 m=144
XAC adrain vcas asrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=144
VAD adrain 0 0.6

* one unit tile, measured
XUR udeg 0 0 rppd w=1u l=4.79u b=29 m=1
XUS0 usrc vbn udeg 0 sg13_lv_nmos w=80u l=4u ng=8 m=1
XUC udrain vcas usrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VUD udrain 0 0.6

* The unit current through a one-period RC filter, 1 V per uA. After
* extraction each clock edge puts spikes of 2 to 3% and about 1 ns on the
* unit current, and the filtered copy shows the loop's own response.
BUAVG 0 uavg I = -i(vud)
RUAVG uavg 0 1meg
CUAVG uavg 0 {2*half/1meg}

* rtz_c stack at OUTA = 0.5 V with its switch gate on VSWH
XKR kdeg 0 0 rppd w=1u l=4.79u b=29 m=1
XKS0 ksrc vbn kdeg 0 sg13_lv_nmos w=80u l=4u ng=8 m=1
XKC ktail vcas ksrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
XKW kout vswh ktail 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VKO kout 0 0.5

* Switch drivers: a charge of C x VSWH on both clock edges. With 321 fC on
* each edge the mean is 3.94 uA at 1 V, as the cells draw it. They start
* after the power-up, which is then read without their edge spikes. A pulse
* source with a delay gave only half its charge here, so the train runs from
* zero and a second source switches it on.
VEDGE edge 0 dc 0 pulse(0 {pulse_peak} 0 0.2n 0.2n 0.6n {half})
VLOADON loadon 0 dc 0 pwl(0 0 {load} 0 {load+10n} 1)
VLOAD vswh vload 0
BLOAD vload 0 I = v(edge) * v(loadon) * v(vload)

.control
set num_threads=1
let period = 162.76e-9
let load = 14e-6
let step = 22e-6
let final = 32e-6 - 1n

* operating point, drivers idle
op
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let unit_ua = -1e6 * i(vud)
let unit_error_pct = 100 * (unit_ua / 1.5 - 1)
let vswh_dc = v(vswh)
let iref_v = v(iref)
let idd_ua = -1e6 * i(vdd)
let total_ua = idd_ua + 1e6 * @biref[i]
print vbn_v vcas_v vswh_dc iref_v unit_ua unit_error_pct idd_ua total_ua
set unit_op = $&unit_ua
set vswh_op = $&vswh_dc

* closed-loop response from IREF to the unit current, ideally 1/4
ac dec 20 100 100meg
let gain = mag(i(vud)) * 4
meas ac gain_max max gain
meas ac gain_low find gain at=100
let peaking_db = db(gain_max / gain_low)
print peaking_db

* power-up with the drivers idle, then the drivers clocked, then a 5% step of IREF
save all @n.xks0.nsg13_lv_nmos[vdss] @n.xkc.nsg13_lv_nmos[vdss]
tran 1n 32u 0 50n
let unit = -1e6 * i(vud)
let unit_error = abs(unit / $unit_op - 1)
let idle = load - 100n
let before = step - 100n
meas tran settle_s when unit_error=0.01 cross=last to=$&idle
meas tran unit_end_error find unit_error at=$&idle
let settle_us = 1e6 * settle_s

* VSWH over periods 104 to 134, from 3 us after the drivers start
let from = 104 * period
let to = 134 * period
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
let source_margin = v(ksrc) - v(kdeg) - @n.xks0.nsg13_lv_nmos[vdss]
let cascode_margin = v(ktail) - v(ksrc) - @n.xkc.nsg13_lv_nmos[vdss]
meas tran source_margin_min min source_margin from=$&from to=$&to
meas tran cascode_margin_min min cascode_margin from=$&from to=$&to
let source_margin_mv = 1000 * source_margin_min
let cascode_margin_mv = 1000 * cascode_margin_min

* IREF step
meas tran step_before find unit at=$&before
meas tran step_after find unit at=$&final
meas tran step_peak max unit from=$&step to=$&final
let overshoot_pct = 100 * (step_peak - step_after) / (step_after - step_before)
let step_gain = (step_after - step_before) / 0.075

* the same two figures on the filtered unit current
let loop_error = abs(v(uavg) / $unit_op - 1)
meas tran loop_settle_s when loop_error=0.01 cross=last to=$&idle
meas tran loop_before find v(uavg) at=$&before
meas tran loop_after find v(uavg) at=$&final
meas tran loop_peak max v(uavg) from=$&step to=$&final
let loop_settle_us = 1e6 * loop_settle_s
let loop_overshoot_pct = 100 * (loop_peak - loop_after) / (loop_after - loop_before)

print settle_us unit_end_error vswh_mean vswh_min droop_mv ripple_mv load_ua shunt_ua idd_loaded_ua
print source_margin_mv cascode_margin_mv
print overshoot_pct step_gain loop_settle_us loop_overshoot_pct
.endc

.end
