Clocked rtz_c subcell 1 at 6.144 MHz: harmonic transfer from its unit to OUTA, for the folded-noise cross-check
* benches/unit_fold_check.py fills in $ROOT, writes the .spiceinit and adds the
* test tones below, one injection point a run. Run without tones, the deck
* gives the static densities and transfers and a clocked baseline.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include $ROOT/build/rtz_c/rtz_c.spice
.temp 27
.param vdd=1.08 vswh=1.0 iu=1.5u
.param period=162.7604166667n edge=0.2n settle=5 window=64
.csparam period={period} settle={settle} window={window}

* supplies and bias stand-in
VDD vdd 0 {vdd}
VSWH vswh 0 {vswh}
VBNSET vbnref 0 0.65
.include $ROOT/benches/bias_standin.sp

* ideal bias of the cell, set from the stand-in
VBN bias 0 dc 0.3 ac 0
VCAS cascode 0 dc 0.5

* CLK starts high, so the static analyses see subcell 1 on OUTA. The bit is 1
* in every period, so the latches never move, and their QB outputs are tied to
* 0 V to hold them in the static analyses too.
VCLK clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
VD d 0 {vdd}
VHOLD1 xc.qb1 0 0
VHOLD2 xc.qb2 0 0

* outputs
VOUTA outa 0 0.6
VOUTB outb 0 0.6
VDUMP dump 0 0.6
FSENSE 0 sense VOUTA 1
RSENSE sense 0 1 noisy=0

XC d clk bias cascode vswh outa outb dump vdd 0 rtz_c

* small-signal injection points: the tail and across each device of the unit
IACTAIL xc.tail1 0 dc 0 ac 0
IACRESISTOR xc.xt10.deg 0 dc 0 ac 0
IACSOURCE xc.xt10.src xc.xt10.deg dc 0 ac 0
IACCASCODE xc.tail1 xc.xt10.src dc 0 ac 0

* test tones

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
set filetype=ascii

* bias: VBN for 4 Iu in the reference tiles, and VCAS there
dc VBNSET 0.4 0.9 1m
meas dc vbn_v find v(vbnref) when i(vrefd)=-6u
meas dc vcas_v find v(vcas) when i(vrefd)=-6u
alter VBN dc=$&vbn_v
alter VCAS dc=$&vcas_v

op
let unit_current = -i(voutA)
let latch = v(xc.q1)
print unit_current latch

* static output noise, in band and at the clock harmonics up to the 15th
alter VBN acmag=1
noise v(sense) VBN dec 5 47 30k 1
setplot previous
write static_band.raw
noise v(sense) VBN lin 15 6.144e6 92.16e6 1
setplot previous
write static_harmonics.raw
alter VBN acmag=0

* static transfer from each injection point to OUTA
alter IACTAIL acmag=1
ac dec 400 1k 200Meg
wrdata static_ac_tail.txt i(vouta)
alter IACTAIL acmag=0
alter IACRESISTOR acmag=1
ac dec 400 1k 200Meg
wrdata static_ac_resistor.txt i(vouta)
alter IACRESISTOR acmag=0
alter IACSOURCE acmag=1
ac dec 400 1k 200Meg
wrdata static_ac_source.txt i(vouta)
alter IACSOURCE acmag=0
alter IACCASCODE acmag=1
ac dec 400 1k 200Meg
wrdata static_ac_cascode.txt i(vouta)
alter IACCASCODE acmag=0

* clocked: settling periods, then the window that the script demodulates.
* The step control alone leaves a floor in every bin of the window: some 1e-10 A
* at the default reltol, which is as much as the weaker tones give, 4e-12 A at
* 1e-4 and 3e-14 A at 1e-5.
option reltol=1e-5
let stop = (settle + window + 0.5) * period
tran 0.1n $&stop 0 0.5n
wrdata clocked.txt i(vouta)
.endc

.end
