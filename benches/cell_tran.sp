Dual return-to-zero cells rtz_c and rtz_b at 6.144 MHz: charge per period, wrong-output charge and cascode drains

.param vswh=1.0 iu=1.5u
.param period=162.76n half=81.38n edge=0.2n start=10n

* supplies and bias stand-in
VDD vdd 0 {vdd}
VSWH vswh 0 {vswh}
VBNSET vbnref 0 0.65
.include $ROOT/benches/bias_standin.sp

* clock and bits
* D changes on the falling edges, so each period from one rising edge to the
* next carries one bit: 0 in the lead-in, then 1, 0, 1, 1 and a tail of 0.
VCLK clk 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {period})
VD d 0 pwl(0 0
+ {start+half} 0 {start+half+edge} {vdd}
+ {start+half+period} {vdd} {start+half+period+edge} 0
+ {start+half+2*period} 0 {start+half+2*period+edge} {vdd}
+ {start+half+4*period} {vdd} {start+half+4*period+edge} 0)

* outputs of each cell held at 0.6 V
VOUTAC outac 0 0.6
VOUTBC outbc 0 0.6
VDUMPC dumpc 0 0.6
VOUTAB outab 0 0.6
VOUTBB outbb 0 0.6
VDUMPB dumpb 0 0.6

XC d clk vbnref vcas vswh outac outbc dumpc vdd 0 rtz_c
XB d clk vbnref vcas vswh outab outbb dumpb vdd 0 rtz_b

.control
set num_threads=1
* KLU runs the extracted cells three times as fast as the default solver, and
* the figures agree to five digits. It warns of a singular matrix at a node
* inside the phase generator before gmin stepping finds the operating point.
option klu

* bias: VBN for 4 Iu in the reference tiles
dc VBNSET 0.4 0.9 1m
meas dc vbn_found find v(vbnref) when i(vrefd)=-6u
alter VBNSET dc=$&vbn_found

* Against reltol=1e-5 with a 0.1 ns step limit, isi_pct moves by less than
* 0.001 points at these settings and by up to 0.06 at the default reltol.
option reltol=1e-4 abstol=1e-13 chgtol=1e-16
save v(clk) v(xc.sd1) v(xc.sd2) v(xc.q1) v(xc.q2) v(xc.tail1) v(xc.tail2) i(voutac) i(voutbc)
+ v(xb.sd1) v(xb.sd2) v(xb.q1) v(xb.q2) v(xb.tail1) v(xb.tail2) i(voutab) i(voutbb)
* The run ends 4 ns after the seventh rising edge (start + 6 periods), so that
* the switch gates have settled behind the last window.
tran 0.1n 990.56n 0 2n

* waveforms for benches/cell_tran.py, with currents flowing into the cells
let clk = v(clk)
let c_sd1 = v(xc.sd1)
let c_sd2 = v(xc.sd2)
let c_q1 = v(xc.q1)
let c_q2 = v(xc.q2)
let c_tail1 = v(xc.tail1)
let c_tail2 = v(xc.tail2)
let c_outa = -i(voutac)
let c_outb = -i(voutbc)
let b_sd1 = v(xb.sd1)
let b_sd2 = v(xb.sd2)
let b_q1 = v(xb.q1)
let b_q2 = v(xb.q2)
let b_tail1 = v(xb.tail1)
let b_tail2 = v(xb.tail2)
let b_outa = -i(voutab)
let b_outb = -i(voutbb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata cell_tran.txt clk c_sd1 c_sd2 c_q1 c_q2 c_tail1 c_tail2 c_outa c_outb b_sd1 b_sd2 b_q1 b_q2 b_tail1 b_tail2 b_outa b_outb
.endc

.end
