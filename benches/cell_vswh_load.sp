Switch-driver load on VSWH of rtz_c and rtz_b, tt, 1.08 V, 6.144 MHz
* Run from the repository root:
*   PYTHONPATH=. .venv/bin/python benches/write_netlists.py
*   (cd build/benches && ngspice -b ../../benches/cell_vswh_load.sp)
* VBN is the gate voltage that benches/unit_noise.sp finds for 1.5 uA per unit tile.

.lib cornerMOSlv.lib mos_tt
.include ../build/benches/rtz_cells.spice
.temp 27
* The default reltol reads the mean VSWH current 2% low. At 1e-4 it agrees with
* a run at 1e-5 and a 20 ps step to 0.1%.
.options reltol=1e-4 abstol=1e-13
.param period=162.760n half=81.380n edge=0.1n start=10n

* supplies and bias
VDDC vddc 0 dc 1.08
VDDB vddb 0 dc 1.08
VSWHC vswhc 0 dc 1.0
VSWHB vswhb 0 dc 1.0
VBN vbn 0 dc 0.293
VCAS vcas 0 dc 0.48

* outputs held at the common-mode voltage
VOUTA outa 0 dc 0.6
VOUTB outb 0 dc 0.6
VDUMP dump 0 dc 0.6

* clock, rising at start + k period
VCLK clk 0 pulse(0 1.08 {start} {edge} {edge} {half-edge} {period})

* Bits change on the falling edges: 0 before the first, then 1, 0, 1, 1 and a tail of 0.
VD d 0 pwl(
+ 0 0
+ {start+half} 0 {start+half+edge} 1.08
+ {start+half+period} 1.08 {start+half+period+edge} 0
+ {start+half+2*period} 0 {start+half+2*period+edge} 1.08
+ {start+half+4*period} 1.08 {start+half+4*period+edge} 0)

XC d clk vbn vcas vswhc outa outb dump vddc 0 rtz_c
XB d clk vbn vcas vswhb outa outb dump vddb 0 rtz_b

.control
set num_threads=1
let period = 162.760e-9
let start = 10e-9
tran 10p 1.0u 0 0.05n

* mean currents over periods 2 to 6, in uA
* tiles is the current of both cells' ten unit tiles and should read 15
let from = start + period
let to = start + 6 * period
meas tran mean_vswh_c avg i(vswhc) from=$&from to=$&to
meas tran mean_vswh_b avg i(vswhb) from=$&from to=$&to
meas tran mean_vdd_c avg i(vddc) from=$&from to=$&to
meas tran mean_vdd_b avg i(vddb) from=$&from to=$&to
meas tran mean_outa avg i(vouta) from=$&from to=$&to
meas tran mean_outb avg i(voutb) from=$&from to=$&to
meas tran mean_dump avg i(vdump) from=$&from to=$&to
let vswh_c = -1e6 * mean_vswh_c
let vswh_b = -1e6 * mean_vswh_b
let vdd_c = -1e6 * mean_vdd_c
let vdd_b = -1e6 * mean_vdd_b
let vswh_array = 16 * vswh_b + 8 * vswh_c
let tiles = -1e6 * (mean_outa + mean_outb + mean_dump)
print vswh_c vswh_b vswh_array vdd_c vdd_b tiles

* VSWH charge in fC, per period with bit 0 (period 2) and bit 1 (period 3), and over one rising edge
let p2 = start + 2 * period
let p3 = start + 3 * period
let p4 = start + 4 * period
let e1 = p3 - 1n
let e2 = p3 + 20n
meas tran charge_c_bit0 integ i(vswhc) from=$&p2 to=$&p3
meas tran charge_c_bit1 integ i(vswhc) from=$&p3 to=$&p4
meas tran charge_c_rise integ i(vswhc) from=$&e1 to=$&e2
meas tran charge_b_bit0 integ i(vswhb) from=$&p2 to=$&p3
meas tran charge_b_bit1 integ i(vswhb) from=$&p3 to=$&p4
meas tran charge_b_rise integ i(vswhb) from=$&e1 to=$&e2
let period_c_bit0 = -1e15 * charge_c_bit0
let period_c_bit1 = -1e15 * charge_c_bit1
let period_b_bit0 = -1e15 * charge_b_bit0
let period_b_bit1 = -1e15 * charge_b_bit1
let rise_c = -1e15 * charge_c_rise
let rise_b = -1e15 * charge_b_rise
let rise_array = 16 * rise_b + 8 * rise_c
print period_c_bit0 period_c_bit1 period_b_bit0 period_b_bit1 rise_c rise_b rise_array

* switch gates and latch outputs in the middle of every half period
* CLK is high in the even phases. Subcells carry bits 1, 0, 1, 1, 0 in periods 1 to 5.
let phase = 0
repeat 12
  let t = start + (phase + 0.5) * period / 2
  echo phase $&phase at $&t
  meas tran c_q1 find v(xc.q1) at=$&t
  meas tran c_q2 find v(xc.q2) at=$&t
  meas tran c_sa1 find v(xc.sa1) at=$&t
  meas tran c_sb1 find v(xc.sb1) at=$&t
  meas tran c_sd1 find v(xc.sd1) at=$&t
  meas tran c_sa2 find v(xc.sa2) at=$&t
  meas tran c_sb2 find v(xc.sb2) at=$&t
  meas tran c_sd2 find v(xc.sd2) at=$&t
  meas tran b_sa1 find v(xb.sa1) at=$&t
  meas tran b_sb1 find v(xb.sb1) at=$&t
  meas tran b_sd1 find v(xb.sd1) at=$&t
  meas tran b_sa2 find v(xb.sa2) at=$&t
  meas tran b_sb2 find v(xb.sb2) at=$&t
  meas tran b_sd2 find v(xb.sd2) at=$&t
  let phase = phase + 1
end

* latch outputs against the DUMP gates in rtz_c
* Q1 falls after the falling edge at start + 1.5 period, Q2 after the rising edge at start + 2 period.
let fall1 = start + 1.5 * period - 1n
let rise2 = start + 2 * period - 1n
meas tran c_sd1_on trig v(clk) val=0.54 td=$&fall1 fall=1 targ v(xc.sd1) val=0.5 td=$&fall1 rise=1
meas tran c_q1_change trig v(clk) val=0.54 td=$&fall1 fall=1 targ v(xc.q1) val=0.54 td=$&fall1 fall=1
meas tran c_sd2_on trig v(clk) val=0.54 td=$&rise2 rise=1 targ v(xc.sd2) val=0.5 td=$&rise2 rise=1
meas tran c_q2_change trig v(clk) val=0.54 td=$&rise2 rise=1 targ v(xc.q2) val=0.54 td=$&rise2 fall=1

* Every subcell must always have one switch on. The highest of its three gate
* voltages is taken at each time point, and its lowest value is printed.
let c_gate1 = (v(xc.sa1) gt v(xc.sb1)) * v(xc.sa1) + (v(xc.sa1) le v(xc.sb1)) * v(xc.sb1)
let c_gate1 = (c_gate1 gt v(xc.sd1)) * c_gate1 + (c_gate1 le v(xc.sd1)) * v(xc.sd1)
let c_gate2 = (v(xc.sa2) gt v(xc.sb2)) * v(xc.sa2) + (v(xc.sa2) le v(xc.sb2)) * v(xc.sb2)
let c_gate2 = (c_gate2 gt v(xc.sd2)) * c_gate2 + (c_gate2 le v(xc.sd2)) * v(xc.sd2)
let b_gate1 = (v(xb.sa1) gt v(xb.sb1)) * v(xb.sa1) + (v(xb.sa1) le v(xb.sb1)) * v(xb.sb1)
let b_gate1 = (b_gate1 gt v(xb.sd1)) * b_gate1 + (b_gate1 le v(xb.sd1)) * v(xb.sd1)
let b_gate2 = (v(xb.sa2) gt v(xb.sb2)) * v(xb.sa2) + (v(xb.sa2) le v(xb.sb2)) * v(xb.sb2)
let b_gate2 = (b_gate2 gt v(xb.sd2)) * b_gate2 + (b_gate2 le v(xb.sd2)) * v(xb.sd2)
meas tran c_gate1_min min c_gate1 from=$&from to=$&to
meas tran c_gate2_min min c_gate2 from=$&from to=$&to
meas tran b_gate1_min min b_gate1 from=$&from to=$&to
meas tran b_gate2_min min b_gate2 from=$&from to=$&to
* Time with all three gates below 0.5 V at the first dip after period 1, which
* is the falling edge at start + 1.5 period.
meas tran c_gap1 trig c_gate1 val=0.5 td=$&from fall=1 targ c_gate1 val=0.5 td=$&from rise=1
meas tran c_gap2 trig c_gate2 val=0.5 td=$&from fall=1 targ c_gate2 val=0.5 td=$&from rise=1
meas tran b_gap1 trig b_gate1 val=0.5 td=$&from fall=1 targ b_gate1 val=0.5 td=$&from rise=1
meas tran b_gap2 trig b_gate2 val=0.5 td=$&from fall=1 targ b_gate2 val=0.5 td=$&from rise=1

* lowest cascode drain
meas tran c_tail1_min min v(xc.tail1) from=$&from to=$&to
meas tran c_tail2_min min v(xc.tail2) from=$&from to=$&to
meas tran b_tail1_min min v(xb.tail1) from=$&from to=$&to
meas tran b_tail2_min min v(xb.tail2) from=$&from to=$&to
.endc

.end
