Gate-line noise of the bias tile, read from a unit's drain current instead of the line's voltage
* Second simulation for gate_snr_db of the bias bench. One unit tile hangs on the filtered line
* and a second one on a noiseless source at the same gate voltage. The difference of their
* in-band current noise powers is the line's share, and divided by the unit current it gives
* the same figure as the bench's line voltage times its slope, without the slope.
* Run from the repository root on the written tile (write_netlists.py puts .spiceinit in place):
*   PYTHONPATH=. .venv/bin/python -c "from tanlay.primitives.bias import BiasTile; \
*     open('build/benches/bias_tile.spice', 'w').write(BiasTile().netlist())"
*   (cd build/benches && ngspice -b ../../benches/gate_line_check.sp)

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include bias_tile.spice
.param vdd=1.08
.temp 27

VDD vdd 0 {vdd}
IREF vdd iref 6u
IAC vdd iref dc 0 ac 1
XT iref vbn vcas vswh vdd 0 bias_tile

* the array's 144 unit tiles, the filter's capacitor
XAR adeg 0 0 rppd w=1u l=4.79u b=29 m=144
XAS0 asrc vbn adeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=144
XAC adrain vcas asrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=144
VAD adrain 0 0.6

* unit on the line, and unit on a quiet copy of the line's voltage
XUR udeg 0 0 rppd w=1u l=4.79u b=29 m=1
XUS0 usrc vbn udeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XUC udrain vcas usrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VUD udrain 0 0.6
VQG qg 0 0.6
XQR qdeg 0 0 rppd w=1u l=4.79u b=29 m=1
XQS0 qsrc qg qdeg 0 sg13_hv_nmos w=80u l=4u ng=8 m=1
XQC qdrain vcas qsrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VQD qdrain 0 0.6

* Each drain current is copied into a noiseless 1 ohm resistor, because .noise takes only a
* voltage as its output. The volts read as amperes.
FLINE 0 line_sense VUD 1
RLINE line_sense 0 1 noisy=0
FQUIET 0 quiet_sense VQD 1
RQUIET quiet_sense 0 1 noisy=0

.control
set num_threads=1
op
let unit_a = -i(vud)
set unit_a = $&unit_a
let vbn_v = v(vbn)
alter VQG dc=$&vbn_v
op
let quiet_a = -i(vqd)
echo unit_a = $unit_a
print quiet_a

noise v(line_sense) IAC dec 20 47 20k 1
let line_unit = onoise_total
set line_unit = $&line_unit
noise v(quiet_sense) IAC dec 20 47 20k 1
let quiet_unit = onoise_total
let gate_share = sqrt($line_unit^2 - quiet_unit^2) / $unit_a
let check_snr_db = -20 * log10(gate_share)
echo line_unit = $line_unit
print quiet_unit check_snr_db
.endc

.end
