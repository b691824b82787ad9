Unit tile output noise at 1.5 uA, tt, 27 C
* Run from the repository root:
*   PYTHONPATH=. .venv/bin/python benches/write_netlists.py
*   (cd build/benches && ngspice -b ../../benches/unit_noise.sp)
*   .venv/bin/python benches/unit_noise.py
* write_netlists.py also puts the kit's .spiceinit, with one thread, in build/benches.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/benches/unit_tile.spice
.temp 27

* unit tile with its gate held by a source
VBN vbn 0 dc 0.64 ac 1
VCAS vcas 0 dc 0.48
XU drain vbn vcas 0 unit_tile
VDRAIN drain 0 dc 0.6

* The drain current is copied into a noiseless 1 ohm resistor, because .noise
* only takes a voltage as its output. The volts read as amperes.
FSENSE 0 sense VDRAIN 1
RSENSE sense 0 1 noisy=0

* four-tile reference, diode-connected at the cascode drain
IREF 0 vbr dc 6u ac 1
XR0 vbr vbr vcas 0 unit_tile
XR1 vbr vbr vcas 0 unit_tile
XR2 vbr vbr vcas 0 unit_tile
XR3 vbr vbr vcas 0 unit_tile

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate voltage for 1.5 uA
dc VBN 0.4 0.9 0.5m
meas dc vbn_unit find v(vbn) when i(vdrain)=-1.5u
let slope = -deriv(i(vdrain))
meas dc gm_stack find slope at=$&vbn_unit
set vbn_unit = $&vbn_unit
set gm_stack = $&gm_stack
alter VBN dc=$vbn_unit

* operating point
op
let unit_current = -i(vdrain)
let gm_bottom = @n.xu.x1.xms0.nsg13_hv_nmos[gm]
let vds_bottom = v(xu.x1.deg)
let gm_id_bottom = gm_bottom / unit_current
let gm_id_stack = $gm_stack / unit_current
let vbn_reference = v(vbr)
print unit_current vds_bottom gm_id_bottom gm_id_stack vbn_reference
echo unit_current $&unit_current > unit_noise_op.txt
echo vbn_unit $vbn_unit >> unit_noise_op.txt
echo gm_stack $gm_stack >> unit_noise_op.txt
echo gm_id_bottom $&gm_id_bottom >> unit_noise_op.txt
echo gm_id_stack $&gm_id_stack >> unit_noise_op.txt

* unit output current noise
noise v(sense) VBN dec 100 20 20k 1
setplot noise1
wrdata unit_noise_unit.dat onoise_spectrum
setplot noise2
print onoise_total
echo unit_total_ngspice $&onoise_total >> unit_noise_op.txt

* reference noise on its gate line
noise v(vbr) IREF dec 100 20 20k 1
setplot noise3
wrdata unit_noise_reference.dat onoise_spectrum
.endc

.end
