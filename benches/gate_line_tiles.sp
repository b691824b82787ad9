Gate line with more reference tiles: in-band noise of the array's gate line and its supply cost
* Attempt 2 of the gate line in the noise notes. The bias tile of the four-tile design with its
* reference tiles drawn as one tile of multiplicity tiles, and IREF = tiles x 1.5 uA. Run from
* the repository root, for each corner and supply:
*   sed 's/mos_tt/mos_ss/; s/vdd=1.08/vdd=1.32/; s/tiles=4/tiles=16/' benches/gate_line_tiles.sp > /tmp/run.sp
*   (cd build/benches && ngspice -b /tmp/run.sp)
* write_netlists.py puts the kit's .spiceinit, with one thread, in build/benches.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.08 tiles=4
.temp 27

.subckt reference_tiles IREF VBN VCAS VSWH VDD VSS
XRR0_R R0_DEG VSS VSS rppd w=1u l=4.79u b=29 m={tiles}
XMR0_S0 R0_SRC VBN R0_DEG VSS sg13_lv_nmos w=80u l=4u ng=8 m={tiles}
XMR0_C IREF VCAS R0_SRC VSS sg13_lv_nmos w=10u l=4u ng=1 m={tiles}
XRLEG_R LEG_DEG VSS VSS rppd w=1u l=4.79u b=29 m=1
XMLEG_S0 PG VBN LEG_DEG VSS sg13_lv_nmos w=80u l=4u ng=8 m=1
XRSINK_R SINK_DEG VSS VSS rppd w=1u l=4.79u b=29 m=1
XMSINK_S0 SN VBN SINK_DEG VSS sg13_lv_nmos w=80u l=4u ng=8 m=1
XMVC_D VCAS VCAS VCASDEG VSS sg13_lv_nmos w=2.15u l=10u ng=1 m=1
XRVC_R VCASDEG VSS VSS rppd w=1u l=4.79u b=29 m=1
XMF VDD IREF VBN VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMFL VBN VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMZS ZQ ZQ VBN VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=1
XMZG ZB ZB ZQ VSS sg13_lv_nmos w=10u l=2u ng=1 m=1
XMZ IREF ZB ZC VSS sg13_lv_nmos w=1.4u l=2u ng=1 m=1
XMPD PG PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPC VCAS PG VDD VDD sg13_lv_pmos w=9.15u l=2u ng=1 m=1
XMPZ ZB PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPT TT PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPB SO PG VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 m=1
XMPS0 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS1 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS2 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS3 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS4 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS5 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS6 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMPS7 VSWH PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XMSA VSWH VSWH SN VSS sg13_lv_nmos w=0.33u l=10u ng=1 m=1
XMSP SD SN TT VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
XMSR SO R0_SRC TT VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
XMSL SD SD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMSM SO SD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMSO SO SO VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMSH0 VSWH SO VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=1
XMSH1 VSWH SO VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=1
XMCZ0 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ1 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ2 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ3 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ4 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ5 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ6 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCZ7 VSS ZC VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC0 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC1 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC2 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC3 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC4 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC5 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC6 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCC7 VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS0 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS1 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS2 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS3 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS4 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS5 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS6 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS7 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS8 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS9 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS10 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS11 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS12 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS13 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS14 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCS15 VSS VSWH VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
.ends reference_tiles

VDD vdd 0 {vdd}
IREF vdd iref {tiles*1.5u}
IAC vdd iref dc 0 ac 1
XT iref vbn vcas vswh vdd 0 reference_tiles

* the array's 144 unit stacks on the gate line
XAR adeg 0 0 rppd w=1u l=4.79u b=29 m=144
XAS asrc vbn adeg 0 sg13_lv_nmos w=80u l=4u ng=8 m=144
XAC adrain vcas asrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=144
VAD adrain 0 0.6

* one stack with its gate on a source, for the current's slope
VGP gp 0 0.3
XPR pdeg 0 0 rppd w=1u l=4.79u b=29 m=1
XPS psrc gp pdeg 0 sg13_lv_nmos w=80u l=4u ng=8 m=1
XPC pdrain vcas psrc 0 sg13_lv_nmos w=10u l=4u ng=1 m=1
VPD pdrain 0 0.6

.control
set num_threads=1
op
let vbn_v = v(vbn)
let supply_ua = -1e6 * i(vdd)
set vbn_v = $&vbn_v
print vbn_v supply_ua

* relative slope of a unit's current against its gate
alter VGP dc=$vbn_v
op
let slope_low = -i(vpd)
set slope_low = $&slope_low
alter VGP dc=$vbn_v+0.1m
op
let slope_per_v = (-i(vpd) - $slope_low) / $slope_low / 0.1m
set slope_per_v = $&slope_per_v
print slope_per_v

* in-band noise of the gate line, scaled to the unit current
noise v(vbn) IAC dec 20 47 20k 1
setplot noise2
let line_noise_v = onoise_total
let gate_snr_db = -20 * log10($slope_per_v * line_noise_v)
print line_noise_v gate_snr_db
.endc

.end
