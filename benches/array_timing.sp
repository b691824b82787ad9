Extracted dacarray at ss: one operating point and a 50-point DC sweep, for run times
* Run in a folder that holds the kit's .spiceinit and the extracted netlist as dacarray.spice
* (build/signoff/dacarray/netlists/dacarray.spice after signoff run):
*   ngspice -b array_timing.sp
* The bias values are those of the cell benches' stand-in at ss.

.lib cornerMOSlv.lib mos_ss_mismatch
.include dacarray.spice

VDD vdd 0 1.08
VBN vbn 0 0.324
VCAS vcas 0 0.515
VSWH vswh 0 1.0
VCLK clk 0 1.08
VOUTA outa 0 0.6
VOUTB outb 0 0.6
VDUMP dump 0 0.6
* every other element bit set
VDB0 db0 0 1.08
VDB1 db1 0 0
VDB2 db2 0 1.08
VDB3 db3 0 0
VDB4 db4 0 1.08
VDB5 db5 0 0
VDB6 db6 0 1.08
VDB7 db7 0 0
VDB8 db8 0 1.08
VDB9 db9 0 0
VDB10 db10 0 1.08
VDB11 db11 0 0
VDB12 db12 0 1.08
VDB13 db13 0 0
VDB14 db14 0 1.08
VDB15 db15 0 0
VDC0 dc0 0 1.08
VDC1 dc1 0 0
VDC2 dc2 0 1.08
VDC3 dc3 0 0
VDC4 dc4 0 1.08
VDC5 dc5 0 0
VDC6 dc6 0 1.08
VDC7 dc7 0 0
XDUT db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 clk vbn vcas vswh outa outb dump vdd 0 dacarray

.control
set num_threads=1
op
print -i(vouta) -i(voutb) -i(vdump)
dc VOUTA 0.5 0.696 0.004
print -i(vouta)[0] -i(vouta)[49]
.endc

.end
